* HAWCEN comparator: four-input preamp with an offset trim, StrongARM latch, NOR SR latch

* T4..T0 is the offset trim code: 16 is balanced, each step moves about 1.2 mV of input
* offset, and a higher code lowers the threshold.
.subckt comparator VIP VIN VRP VRN CLK OUT OUTB IB T0 T1 T2 T3 T4 VDDA VSS

* bias mirror, 10 uA in and 25 uA to each pair
* One long device per tail, because m= copies share one draw and the tail ratio
* sets the gain of one pair against the other at the outer thresholds.
xmbias IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmtaila taila IB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmtailb tailb IB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* signal pair
* LVT for headroom under a 0.9 V gate. At 10 um2 each input stays near 25 fF,
* and this pair still sets most of the offset.
xma1 pn VIP sa1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=20.58
xma2 pp VIN sa2 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=20.58
* 6.65 kohm each side for a gain near 1.8, on wide poly for matching
xra1 sa1 taila VSS sky130_fd_pr__res_high_po_2p85 l=57
xra2 sa2 taila VSS sky130_fd_pr__res_high_po_2p85 l=57

* reference pair
* Same w/l as the signal pair at four times the area, so that the gains track
* and its offset halves. The taps are decoupled, so its capacitance is free.
* Both pairs are two fingers around a shared drain to keep pp and pn light.
xmb1 pp VRP sb1 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=40.58
xmb2 pn VRN sb2 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=40.58
xrb1 sb1 tailb VSS sky130_fd_pr__res_high_po_2p85 l=57
xrb2 sb2 tailb VSS sky130_fd_pr__res_high_po_2p85 l=57

* preamp loads, 28 kohm
* A longer load would raise the gain further, but it drops the latch inputs
* too low at ss_cold and the delay doubles.
xrlp VDDA pp VSS sky130_fd_pr__res_high_po_1p41 l=120
xrln VDDA pn VSS sky130_fd_pr__res_high_po_1p41 l=120

* offset trim: binary units of about 44 nA steered into the preamp loads through two
* cascodes. Bit k sends 2^k units to sp, and so into pp, when high, or to sn and pn when
* low, and one fixed unit feeds each side, so that code 16 is balanced and neither cascode
* ever runs dry. A step moves one unit across, 2.4 mV at the preamp output. The cascodes
* hold pp and pn to one small drain that does not depend on the code: with the switches
* on pp and pn directly, the units' and switches' capacitance moved the threshold by up
* to 10 mV against the code, not monotonic at the carry.
* 0.35 uA from IB (W/L 1/23 of xmbias), into a diode of eight units
xmtn tbp IB VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=8 ad=0.2 as=0.2 pd=1.98 ps=1.98
xmtd tbp tbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=4 m=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* all units one device (a narrow pfet near threshold carries several times more current
* for its width than a wide one, so only m= copies give binary ratios); a bit's copies
* share one draw, which overstates its error against a drawn array
xmt0 tu0 tbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=4 m=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmt1 tu1 tbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=4 m=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmt2 tu2 tbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=4 m=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmt3 tu3 tbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=4 m=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmt4 tu4 tbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=4 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmtfp sp tbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=4 m=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmtfn sn tbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=4 m=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* steering switches, in triode, static after the search
xst0p tu0 tb0 sp VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst0n tu0 T0 sn VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst1p tu1 tb1 sp VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst1n tu1 T1 sn VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst2p tu2 tb2 sp VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst2n tu2 T2 sn VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst3p tu3 tb3 sp VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst3n tu3 T3 sn VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst4p tu4 tb4 sp VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst4n tu4 T4 sn VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xti0 T0 tb0 VDDA VSS comparator_inv
xti1 T1 tb1 VDDA VSS comparator_inv
xti2 T2 tb2 VDDA VSS comparator_inv
xti3 T3 tb3 VDDA VSS comparator_inv
xti4 T4 tb4 VDDA VSS comparator_inv
* cascodes, near threshold over the code's range of current (1 to 32 units)
xmcp pp vcas sp VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcn pn vcas sn VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Cascode gate: four copies of the cascode carrying 2.1 uA from IB (0.53 uA each against
* 0.73 uA in a cascode at code 16) under 150 kohm of the loads' poly, so that sp and sn sit
* about 0.31 V below VDDA, half the loads' drop, and follow the loads over corners: the
* units keep their drain voltage, the cascodes theirs.
xmrn vcas IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrd vcas vcas rcas VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrr VDDA rcas VSS sky130_fd_pr__res_high_po_0p35 l=160
cwire_pp pp VSS 5f
cwire_pn pn VSS 5f

* strongarm latch
xmclk tail CLK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* input and cross-coupled nmos are sized for offset, the kit scales mismatch up on short devices
xml1 xn pp tail VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xml2 xp pn tail VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn1 ln lp xn VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2 lp ln xp VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp1 ln lp VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp2 lp ln VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr1 ln CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmr2 lp CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmr3 xn CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmr4 xp CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Inverters isolate the latch nodes from the SR latch. Driving the SR gates
* directly loads ln and lp unequally depending on the stored state, which
* gave the latch a hysteresis larger than 10 mV.
xmi1 setp ln VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi2 setp ln VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmi3 setn lp VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi4 setn lp VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* sr latch, OUT = nor(setn, OUTB)
xms1 s1 setn VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms2 OUT OUTB s1 VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms3 OUT setn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms4 OUT OUTB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms5 s2 setp VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms6 OUTB OUT s2 VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms7 OUTB setp VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms8 OUTB OUT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends comparator

* trim bit inverter, static after the search
.subckt comparator_inv A Y VDDA VSS
xp Y A VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends comparator_inv
