* HAWCEN 3-bit flash quantizer: seven comparators on one resistor ladder

.subckt quantizer VQP VQN VREFP VREFN CLK D0 D1 D2 D3 D4 D5 D6 VCM IB VDDA VSS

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

* comparators, Dk high above (k-3)*62.5 mV differential
xcmp0 VQP VQN tap1 tap7 CLK D0 d0b ib0 VDDA VSS comparator
xcmp1 VQP VQN tap2 tap6 CLK D1 d1b ib1 VDDA VSS comparator
xcmp2 VQP VQN tap3 tap5 CLK D2 d2b ib2 VDDA VSS comparator
xcmp3 VQP VQN VCM VCM CLK D3 d3b ib3 VDDA VSS comparator
xcmp4 VQP VQN tap5 tap3 CLK D4 d4b ib4 VDDA VSS comparator
xcmp5 VQP VQN tap6 tap2 CLK D5 d5b ib5 VDDA VSS comparator
xcmp6 VQP VQN tap7 tap1 CLK D6 d6b ib6 VDDA VSS comparator

* estimated wire load
cwire_vqp VQP VSS 30f
cwire_vqn VQN VSS 30f
cwire_clk CLK VSS 30f
cwire_vcm VCM VSS 50f

.ends quantizer
