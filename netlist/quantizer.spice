* HAWCEN 3-bit flash quantizer: seven comparators on one resistor ladder, each with its
* offset trim, and the switches of the trim search

* Tk4..Tk0 is comparator k's trim code (16 balanced, higher lowers its threshold). CAL high
* shorts the inputs and puts every comparator's references on VCM, so that a search at the
* IP's pins can find each comparator's code to decide at zero (doc/datasheet.md).
.subckt quantizer VQP VQN VREFP VREFN CLK D0 D1 D2 D3 D4 D5 D6 VCM IB CAL
+ T00 T01 T02 T03 T04 T10 T11 T12 T13 T14 T20 T21 T22 T23 T24 T30 T31 T32 T33 T34
+ T40 T41 T42 T43 T44 T50 T51 T52 T53 T54 T60 T61 T62 T63 T64
+ VDDA VSS

* reference ladder, tap1 nearest VREFN
* 8 x 40 kohm, 320 kohm nominal and 273 kohm at low res, so each pin stays under 1 uA
xrl0 VREFN tap1 VSS sky130_fd_pr__res_high_po_0p69 l=83.7
xrl1 tap1 tap2 VSS sky130_fd_pr__res_high_po_0p69 l=83.7
xrl2 tap2 tap3 VSS sky130_fd_pr__res_high_po_0p69 l=83.7
xrl3 tap3 VCM VSS sky130_fd_pr__res_high_po_0p69 l=83.7
xrl4 VCM tap5 VSS sky130_fd_pr__res_high_po_0p69 l=83.7
xrl5 tap5 tap6 VSS sky130_fd_pr__res_high_po_0p69 l=83.7
xrl6 tap6 tap7 VSS sky130_fd_pr__res_high_po_0p69 l=83.7
xrl7 tap7 VREFP VSS sky130_fd_pr__res_high_po_0p69 l=83.7

* tap decoupling
* The taps sit at up to 80 kohm, so the reference pairs' clock kick would take
* several periods to settle without it.
xct1 tap1 VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xct2 tap2 VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xct3 tap3 VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xct4 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xct5 tap5 VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xct6 tap6 VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xct7 tap7 VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* bias, 10 uA into each comparator
xmbn IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmbs bp IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmbp bp bp VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb0 ib0 bp VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb1 ib1 bp VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb2 ib2 bp VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb3 ib3 bp VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb4 ib4 bp VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb5 ib5 bp VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb6 ib6 bp VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* search switches
xcali CAL calb VDDA VSS quantizer_inv
* The input short: about 1.9 kohm at 0.9 V, where the pfet hardly conducts, against the
* summing node's 2.1 kohm a side, so a third of the integrators' offsets and of the excess-
* loop-delay DAC's imbalance (the logic holds four elements while CAL is high) reaches the
* comparators. What reaches them is common to all seven and shifts the quantizer as a whole.
xshn VQP CAL VQN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xshp VQP calb VQN VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Each reference input reaches its tap through a transmission gate that carries no DC
* current, so the ladder is not loaded and the tap's decoupling still takes the kick; the
* reference pair's gate, about 60 fF, settles through the gate's 10 kohm in 0.6 ns.
xsr0p tap1 r0p VCM CAL calb VDDA VSS quantizer_select
xsr0n tap7 r0n VCM CAL calb VDDA VSS quantizer_select
xsr1p tap2 r1p VCM CAL calb VDDA VSS quantizer_select
xsr1n tap6 r1n VCM CAL calb VDDA VSS quantizer_select
xsr2p tap3 r2p VCM CAL calb VDDA VSS quantizer_select
xsr2n tap5 r2n VCM CAL calb VDDA VSS quantizer_select
xsr4p tap5 r4p VCM CAL calb VDDA VSS quantizer_select
xsr4n tap3 r4n VCM CAL calb VDDA VSS quantizer_select
xsr5p tap6 r5p VCM CAL calb VDDA VSS quantizer_select
xsr5n tap2 r5n VCM CAL calb VDDA VSS quantizer_select
xsr6p tap7 r6p VCM CAL calb VDDA VSS quantizer_select
xsr6n tap1 r6n VCM CAL calb VDDA VSS quantizer_select

* comparators, Dk high above (k-3)*62.5 mV differential; comparator 3 compares with VCM
* in both modes
xcmp0 VQP VQN r0p r0n CLK D0 d0b ib0 T00 T01 T02 T03 T04 VDDA VSS comparator
xcmp1 VQP VQN r1p r1n CLK D1 d1b ib1 T10 T11 T12 T13 T14 VDDA VSS comparator
xcmp2 VQP VQN r2p r2n CLK D2 d2b ib2 T20 T21 T22 T23 T24 VDDA VSS comparator
xcmp3 VQP VQN VCM VCM CLK D3 d3b ib3 T30 T31 T32 T33 T34 VDDA VSS comparator
xcmp4 VQP VQN r4p r4n CLK D4 d4b ib4 T40 T41 T42 T43 T44 VDDA VSS comparator
xcmp5 VQP VQN r5p r5n CLK D5 d5b ib5 T50 T51 T52 T53 T54 VDDA VSS comparator
xcmp6 VQP VQN r6p r6n CLK D6 d6b ib6 T60 T61 T62 T63 T64 VDDA VSS comparator

* estimated wire load
cwire_vqp VQP VSS 30f
cwire_vqn VQN VSS 30f
cwire_clk CLK VSS 30f
cwire_vcm VCM VSS 50f

.ends quantizer

.subckt quantizer_inv A Y VDDA VSS
xp Y A VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends quantizer_inv

* OUT follows TAP when SEL is low and ALT when it is high
.subckt quantizer_select TAP OUT ALT SEL SELB VDDA VSS
xtn TAP SELB OUT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp TAP SEL OUT VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xan ALT SEL OUT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xap ALT SELB OUT VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends quantizer_select
