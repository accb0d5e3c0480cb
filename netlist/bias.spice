* HAWCEN bias, fixed-gm core with start-up and the DAC reference current

.subckt bias VREFP VREFN IB1 IB2 IBQ IDACP IDACN X Y VDDA VSS

* fixed-gm core, 10 uA per branch at tt, 4:1 NMOS ratio
xmn1 N1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn1c VBN VBNC N1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low-voltage cascode diode
xmn2 N2 VBN SRC VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn2c VBP VBNC N2 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ keeps VDDA off the 4x device's drain
xrs SRC VSS VSS sky130_fd_pr__res_high_po_0p35 l=8.52 $ 9.4k sets 10 uA at tt
xmp1 P1 VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp1c VBN VBPC P1 VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp2 P2 VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp2c VBP VBPC P2 VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low-voltage cascode diode

* start-up
xms1 ST VSS VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, under 1 uA
xms2 ST VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms3 VBP ST VBN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kicks the PMOS gate while the core is off

* cascode gates
xmc1 VBPC VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc2 VBPC VBPC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ leaves about 0.3 V across the mirror devices at 1.62 V
xmc3 CB1 VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmc4 VBNC VBPC CB1 VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmc5 VBNC VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 10 uA outputs, sourced into the consumers' NMOS diodes
xmo1 O1 VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmo1c IB1 VBPC O1 VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmo2 O2 VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmo2c IB2 VBPC O2 VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmo3 O3 VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmo3c IBQ VBPC O3 VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* reference current, X held at VREFP and Y at VREFN
* The lower loop is Miller compensated from Y, which keeps the X/Y common mode at low
* impedance (with rail caps on both loops it rings near 20 MHz). The upper loop's cap goes
* from GA to VDDA instead: a Miller cap to X held the PMOS gates to a grounded node, so at
* 500 kHz they could not follow VDDA and every DAC reference carried the supply ripple.
* R_ref (netlist/reference_resistor.spice) sits in the first integrator between X and Y,
* interleaved with R_in. X and Y carry the reference current out of this cell while both loops
* sense them, so any wire between here and the resistor adds to R_ref.
xmpx PX GAG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpxc X VBPC PX VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmnyc Y VBNC NY VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmny NY GBG VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* upper loop amplifier, senses VREFP on a gate only
xma5 TA VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.5 uA keeps the loop slow
xma1 DA X TA VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xma2 GA VREFP TA VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xma3 DA DA VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same density as MPX, so GA matches DA
xma4 GA DA VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrga GA GAG VSS sky130_fd_pr__res_high_po_0p35 l=1.05 $ 3 squares, 2k, the loop probe injects across it
xcma VDDA GA sky130_fd_pr__cap_mim_m3_1 w=38.58 l=38.58 $ 3 pF, GA follows VDDA at high frequency

* lower loop amplifier, PMOS input so its output sits at the NMOS gate level, senses VREFN on a gate only
xmb5 TB VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 uA
xmb1 DB Y TB VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmb2 GB VREFN TB VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmb3 DB DB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same density as MNY
xmb4 GB DB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrgb GB GBG VSS sky130_fd_pr__res_high_po_0p35 l=1.05 $ 3 squares, 2k, the loop probe injects across it
xcmb GB Y sky130_fd_pr__cap_mim_m3_1 w=38.58 l=38.58 $ 3 pF Miller

* DAC reference outputs, 1:1 with the reference branch
xmpo PO GAG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ IDACN sources I_ref
xmpoc IDACN VBPC PO VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmno NO GBG VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ IDACP sinks I_ref
xmnoc IDACP VBNC NO VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

cwire_vbp VBP VSS 20f $ estimated wire load
cwire_vbpc VBPC VSS 20f $ estimated wire load
.ends bias
