* HAWCEN comparator: four-input preamp, StrongARM latch, NOR SR latch

.subckt comparator VIP VIN VRP VRN CLK OUT OUTB IB VDDA VSS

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
