* HAWCEN comparator: four-input preamp, StrongARM latch, NOR SR latch

.subckt comparator VIP VIN VRP VRN CLK OUT OUTB IB VDDA VSS

* bias mirror, 10 uA in and 25 uA to each pair
xmbias IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmtaila taila IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 m=5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmtailb tailb IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 m=5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* signal pair
* LVT for headroom under a 0.9 V gate; 8 um2 trades offset against input capacitance
xma1 pn VIP sa1 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xma2 pp VIN sa2 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 13.2 kohm each side, full steering near 0.4 V differential
xra1 sa1 taila VSS sky130_fd_pr__res_high_po_1p41 l=56
xra2 sa2 taila VSS sky130_fd_pr__res_high_po_1p41 l=56

* reference pair, a copy of the signal pair so that their gains track
xmb1 pp VRP sb1 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmb2 pn VRN sb2 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrb1 sb1 tailb VSS sky130_fd_pr__res_high_po_1p41 l=56
xrb2 sb2 tailb VSS sky130_fd_pr__res_high_po_1p41 l=56

* preamp loads, 22 kohm; wide poly for matching
xrlp VDDA pp VSS sky130_fd_pr__res_high_po_1p41 l=94
xrln VDDA pn VSS sky130_fd_pr__res_high_po_1p41 l=94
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
