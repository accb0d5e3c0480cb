* HAWCEN second integrator, opamp-RC with trimmed C2 bank

* Two-stage Miller opamp, folded-cascode first stage and NMOS output drivers.
* The CMFB senses FP/FN, so a cut between OP and FP opens both loops.
.subckt int2_ota VGP VGN OP ON FP FN VCM IB VDDA VSS

* bias, 10 uA per 4/1 NMOS and per 8/1 PMOS
xmb0 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb1 VBP IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb2 VBP VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmb3 VBNC VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmb4 VBNC VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NMOS cascode gate near 1 V
xmb6 VBPC IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb5 VBPC VBPC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PMOS cascode gate about 1.1 V below VDDA, leaves 0.35 V on the top sources

* input pair
xm5 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 20 uA
xm1 F1 VGP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ lvt keeps the tail in saturation at 1.62 V, -40 C
xm2 F2 VGN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* folded cascode, 20 uA per side from the top, 10 uA down the cascodes
xmp1 F1 VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fixed 10 uA, the other half comes from CMFB
xmp2 F2 VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp1b F1 CMD VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ CMFB-controlled 10 uA
xmp2b F2 CMD VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpc1 X1 VBPC F1 VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmpc2 X2 VBPC F2 VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmnc1 X1 VBNC B1 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnc2 X2 VBNC B2 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn1 B1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA
xmn2 B2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output stage, 180 uA per side for the 3.3k summing load
xm6 ON X1 VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ gm near 3 mS, gives 12 dB into the 3.3k load
xm7 OP X2 VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
xm8 ON VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=144 l=1 ad=41.76 as=41.76 pd=288.58 ps=288.58 $ wide for 0.4 V headroom at the 1.2 V swing top
xm9 OP VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=144 l=1 ad=41.76 as=41.76 pd=288.58 ps=288.58

* Miller compensation
xrz1 X1 Z1 VSS sky130_fd_pr__res_high_po_1p41 l=2.82 $ 2 squares, about 0.9k
xrz2 X2 Z2 VSS sky130_fd_pr__res_high_po_1p41 l=2.82
xcc1 Z1 ON sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF
xcc2 Z2 OP sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* common-mode sense, bypassed so the sense pole sits far above crossover
xrcp FP CMS VSS sky130_fd_pr__res_high_po_0p35 l=99.4 $ 284 squares, 100k
xrcn FN CMS VSS sky130_fd_pr__res_high_po_0p35 l=99.4
xccp FP CMS sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF
xccn FN CMS sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* common-mode amplifier, 20 uA
xmc5 CMT IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmc1 CMD CMS CMT VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc2 CMR VCM CMT VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcd CMD CMD VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmcr CMR CMR VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends int2_ota

* transmission gate
.subckt int2_tgate A B EN ENB VDDA VSS wn=1 wp=2
xn A EN B VSS sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp A ENB B VDDA sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends int2_tgate

* trim and reset drivers
.subckt int2_inv A Y VDDA VSS
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp Y A VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends int2_inv

.subckt integrator2 INP INN VGP VGN OP ON FP FN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 RST VCM IB VDDA VSS

* input resistors
xr2p INP VGP VSS sky130_fd_pr__res_high_po_0p69 l=104.88 $ 152 squares, 50k
xr2n INN VGN VSS sky130_fd_pr__res_high_po_0p69 l=104.88

* opamp
xota VGP VGN OP ON FP FN VCM IB VDDA VSS int2_ota

* fixed part of C2
xcfp VGP FP sky130_fd_pr__cap_mim_m3_1 w=21.75 l=21.75 $ 0.96 pF, the switches and wiring add about 50 fF; centres the trim codes
xcfn VGN FN sky130_fd_pr__cap_mim_m3_1 w=21.75 l=21.75

* trim drivers
xit0 TRIM0 TRIMB0 VDDA VSS int2_inv
xit1 TRIM1 TRIMB1 VDDA VSS int2_inv
xit2 TRIM2 TRIMB2 VDDA VSS int2_inv
xit3 TRIM3 TRIMB3 VDDA VSS int2_inv
xit4 TRIM4 TRIMB4 VDDA VSS int2_inv
xit5 TRIM5 TRIMB5 VDDA VSS int2_inv
xir RST RSTB VDDA VSS int2_inv

* binary bank, P side, 14.3 fF LSB (1.3 % of the fixed part)
xsp0 VGP SP0 TRIM0 TRIMB0 VDDA VSS int2_tgate wn=1 wp=2
xsp1 VGP SP1 TRIM1 TRIMB1 VDDA VSS int2_tgate wn=1 wp=2
xsp2 VGP SP2 TRIM2 TRIMB2 VDDA VSS int2_tgate wn=1 wp=2
xsp3 VGP SP3 TRIM3 TRIMB3 VDDA VSS int2_tgate wn=2 wp=4
xsp4 VGP SP4 TRIM4 TRIMB4 VDDA VSS int2_tgate wn=2 wp=4
xsp5 VGP SP5 TRIM5 TRIMB5 VDDA VSS int2_tgate wn=4 wp=8
xcp0 SP0 FP sky130_fd_pr__cap_mim_m3_1 w=2.52 l=2.52
xcp1 SP1 FP sky130_fd_pr__cap_mim_m3_1 w=3.62 l=3.62
xcp2 SP2 FP sky130_fd_pr__cap_mim_m3_1 w=5.18 l=5.18
xcp3 SP3 FP sky130_fd_pr__cap_mim_m3_1 w=7.40 l=7.40
xcp4 SP4 FP sky130_fd_pr__cap_mim_m3_1 w=10.52 l=10.52
xcp5 SP5 FP sky130_fd_pr__cap_mim_m3_1 w=14.94 l=14.94

* binary bank, N side
xsn0 VGN SN0 TRIM0 TRIMB0 VDDA VSS int2_tgate wn=1 wp=2
xsn1 VGN SN1 TRIM1 TRIMB1 VDDA VSS int2_tgate wn=1 wp=2
xsn2 VGN SN2 TRIM2 TRIMB2 VDDA VSS int2_tgate wn=1 wp=2
xsn3 VGN SN3 TRIM3 TRIMB3 VDDA VSS int2_tgate wn=2 wp=4
xsn4 VGN SN4 TRIM4 TRIMB4 VDDA VSS int2_tgate wn=2 wp=4
xsn5 VGN SN5 TRIM5 TRIMB5 VDDA VSS int2_tgate wn=4 wp=8
xcn0 SN0 FN sky130_fd_pr__cap_mim_m3_1 w=2.52 l=2.52
xcn1 SN1 FN sky130_fd_pr__cap_mim_m3_1 w=3.62 l=3.62
xcn2 SN2 FN sky130_fd_pr__cap_mim_m3_1 w=5.18 l=5.18
xcn3 SN3 FN sky130_fd_pr__cap_mim_m3_1 w=7.40 l=7.40
xcn4 SN4 FN sky130_fd_pr__cap_mim_m3_1 w=10.52 l=10.52
xcn5 SN5 FN sky130_fd_pr__cap_mim_m3_1 w=14.94 l=14.94

* reset
xrsp VGP FP RST RSTB VDDA VSS int2_tgate wn=4 wp=8
xrsn VGN FN RST RSTB VDDA VSS int2_tgate wn=4 wp=8

* wiring across the bank
cwire_vgp VGP VSS 10f $ estimated wire load
cwire_vgn VGN VSS 10f $ estimated wire load
cwire_fp FP VSS 20f $ estimated wire load
cwire_fn FN VSS 20f $ estimated wire load
.ends integrator2
