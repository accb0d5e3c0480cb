* HAWCEN first integrator: opamp-RC with trimmed C1 bank, reset, seven-cell current DAC, R_ref and R_g

.subckt ota1 INP INN OUTP OUTN SNSP SNSN VCM IB VDDA VSS

* bias
xmb0 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; 10 uA reference, unit of every NMOS mirror

* load bias, 80 uA
* The output common mode follows any error in the load current against the tail and CMFB
* currents. This branch has eight units, each drawn on its own because m= copies share one
* mismatch draw, and a full copy of the load and its cascode.
xmb1 nb1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmb1u1 nb1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmb1u2 nb1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmb1u3 nb1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmb1u4 nb1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmb1u5 nb1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmb1u6 nb1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmb1u7 nb1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmb1c vbp VCM nb1 VSS sky130_fd_pr__nfet_01v8_lvt w=106.667 l=0.5 ad=30.933 as=30.933 pd=213.913 ps=213.913  ; input density, holds the mirror at the tail voltage
xmb2 pbr vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=228 l=1 ad=66.12 as=66.12 pd=456.58 ps=456.58  ; as xm9a, so the copy is exact
xmb2c vbp vcp pbr VDDA sky130_fd_pr__pfet_01v8_lvt w=228 l=0.5 ad=66.12 as=66.12 pd=456.58 ps=456.58  ; as xm7a

* PMOS cascode gate, 0.2 V across the load
* The cascodes xm7a and xm7b get what the output device's Vsg leaves above the load,
* which is least at fast PMOS, hot and 1.98 V, so the load keeps only its own saturation
* voltage and some margin.
xrcp VDDA rcp VSS sky130_fd_pr__res_high_po w=0.35 l=18  ; 18 kOhm
xmb3 vcp vcp rcp VDDA sky130_fd_pr__pfet_01v8_lvt w=32.571 l=0.5 ad=9.446 as=9.446 pd=65.723 ps=65.723  ; cascode density at 10 uA
xmb4 vcp IB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* NMOS cascode gate from a replica of the input device, 0.12 V across the pair
xm1r VDDA VCM tr VSS sky130_fd_pr__nfet_01v8_lvt w=13.333 l=0.5 ad=3.867 as=3.867 pd=27.247 ps=27.247  ; input density, so tr copies the tail voltage
xmtr tr IB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2
xmb5 pcn vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=32.571 l=1 ad=9.446 as=9.446 pd=65.723 ps=65.723
xmb5c vcn vcp pcn VDDA sky130_fd_pr__pfet_01v8_lvt w=32.571 l=0.5 ad=9.446 as=9.446 pd=65.723 ps=65.723
xmb6 vcn vcn scn VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; cascode density at 10 uA
xrcn scn tr VSS sky130_fd_pr__res_high_po w=0.35 l=12  ; 12 kOhm, the rest goes to xm3a and xm3b at ss_hot

* input stage
xmt tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; 120 uA in twelve units, each drawn on its own so that their mismatch averages
xmtu1 tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmtu2 tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmtu3 tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmtu4 tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmtu5 tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmtu6 tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmtu7 tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmtu8 tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmtu9 tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmtu10 tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmtu11 tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm1a na INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58  ; large area for 1/f noise and offset
xm1b nb INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58
xm3a xa vcn na VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58  ; weak inversion, 0.1 V saturation
xm3b xb vcn nb VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
xm7a xa vcp pa VDDA sky130_fd_pr__pfet_01v8_lvt w=228 l=0.5 ad=66.12 as=66.12 pd=456.58 ps=456.58  ; wide, so it saturates in 0.19 V at ff_hot
xm7b xb vcp pb VDDA sky130_fd_pr__pfet_01v8_lvt w=228 l=0.5 ad=66.12 as=66.12 pd=456.58 ps=456.58
xm9a pa vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=228 l=1 ad=66.12 as=66.12 pd=456.58 ps=456.58  ; 80 uA, 60 uA for the pair and 20 uA for the CMFB
xm9b pb vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=228 l=1 ad=66.12 as=66.12 pd=456.58 ps=456.58

* CMFB, a replica of the input stage sensing the feedback side
* FP and FN are averaged by resistors, so the sense device sees only the common mode and
* stays linear over the whole output swing. The resistors are low so that their pole with
* the sense gate stays far above the CMFB crossover.
xrsp SNSP scm VSS sky130_fd_pr__res_high_po w=1.41 l=21.15  ; 5 kOhm
xrsn SNSN scm VSS sky130_fd_pr__res_high_po w=1.41 l=21.15
xmct tc IB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; 80 uA in eight units, as the tail
xmctu1 tc IB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmctu2 tc IB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmctu3 tc IB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmctu4 tc IB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmctu5 tc IB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmctu6 tc IB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmctu7 tc IB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmc1 VDDA scm tc VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58  ; twice a half, so the pair is balanced at VCM
xmc2 ca VCM tc VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58  ; large area, their split turns supply ripple into a differential error
xmc3 cb VCM tc VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmcca xa vcn ca VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; same density as the main cascode
xmccb xb vcn cb VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* standby pair
* Regular-Vt devices on VCM take over the tail current only when the virtual grounds sag
* far below VCM. Without them, power-up with RST high can settle with the outputs low,
* holding the virtual grounds low through the reset switches and the input pair off.
xm2a na VCM tail VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; 1 to 2 % of the tail in normal operation
xm2b nb VCM tail VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* output stage
* The output device is long because a short one's threshold follows its drain (DIBL), and
* over a 0.6 V differential swing that moved the first-stage outputs by 0.27 V at ff_hot.
* It is wide so that it stays saturated at 1.2 V out from 1.62 V at the hot corners.
xm5a OUTP xa VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=140 l=1 ad=40.6 as=40.6 pd=280.58 ps=280.58  ; Vsg sets the first-stage output
xm6a OUTP IB VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=20  ; 200 uA, L=2 for output resistance in weak inversion
xm5b OUTN xb VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=140 l=1 ad=40.6 as=40.6 pd=280.58 ps=280.58
xm6b OUTN IB VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=20

* Miller compensation
xcca xa za sky130_fd_pr__cap_mim_m3_1 w=27.236 l=27.236  ; 1.5 pF
xrza za OUTP VSS sky130_fd_pr__res_high_po w=1.41 l=3.5  ; 1.1 kOhm, zero near the output pole
xccb xb zb sky130_fd_pr__cap_mim_m3_1 w=27.236 l=27.236
xrzb zb OUTN VSS sky130_fd_pr__res_high_po w=1.41 l=3.5

.ends ota1

.subckt integrator1 INP INN VGP VGN OP ON FP FN Y2P Y2N SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 RST BYP VCM IB IDACP IDACN REFX REFY VDDA VSS rg_l=880.95

* input resistors in thirds, 10 squares each, with an anti-alias capacitor across each inner
* pair of nodes: two poles near 3.6 and 9 MHz, so a 0 dBFS blocker at 9 MHz reaches the loop
* 13 dB down while the band edge loses 0.5 dB
xrinp1 INP inap VSS sky130_fd_pr__res_high_po w=1.41 l=14.1  ; 3.5 kOhm
xrinp2 inap inbp VSS sky130_fd_pr__res_high_po w=1.41 l=14.1
xrinp3 inbp VGP VSS sky130_fd_pr__res_high_po w=1.41 l=14.1
xrinn1 INN inan VSS sky130_fd_pr__res_high_po w=1.41 l=14.1
xrinn2 inan inbn VSS sky130_fd_pr__res_high_po w=1.41 l=14.1
xrinn3 inbn VGN VSS sky130_fd_pr__res_high_po w=1.41 l=14.1
xcina inap inan sky130_fd_pr__cap_mim_m3_1 w=62.85 l=62.85  ; 7.9 pF
xcinb inbp inbn sky130_fd_pr__cap_mim_m3_1 w=62.85 l=62.85  ; 7.9 pF

* DAC reference resistor, drawn in one line with the input resistors so that R_ref/R_in holds
* across the die. The bias loops must sense REFX and REFY here, at its heads.
xrref REFX REFY VSS reference_resistor

* resonator feedback from y2, so the virtual grounds stay inside the core
xrg Y2P Y2N VGP VGN VSS resonator_resistor rg_l={rg_l}

* opamp, OP falls when VGP rises
xota VGP VGN ON OP FN FP VCM IB VDDA VSS ota1

* C1 fixed part, bottom plate on the opamp side
xcfixp VGP FP sky130_fd_pr__cap_mim_m3_1 w=19.62 l=19.62  ; 781 fF, centres the trim codes of the four corners in the range
xcfixn VGN FN sky130_fd_pr__cap_mim_m3_1 w=19.62 l=19.62

* trim inverters
xmtip0 trimb0 TRIM0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; static, minimum
xmtin0 trimb0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmtip1 trimb1 TRIM1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtin1 trimb1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmtip2 trimb2 TRIM2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtin2 trimb2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmtip3 trimb3 TRIM3 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtin3 trimb3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmtip4 trimb4 TRIM4 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtin4 trimb4 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmtip5 trimb5 TRIM5 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtin5 trimb5 TRIM5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* C1 bank, 11 fF LSB, switches on the virtual-ground side and scaled with their capacitor
* bit 0, 11 fF
xmtnp0 VGP TRIM0 bp0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmtpp0 VGP trimb0 bp0 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmtkp0 bp0 trimb0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; parks the open plate
xcbp0 bp0 FP sky130_fd_pr__cap_mim_m3_1 w=2.195 l=2.195
xmtnn0 VGN TRIM0 bn0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmtpn0 VGN trimb0 bn0 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmtkn0 bn0 trimb0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcbn0 bn0 FN sky130_fd_pr__cap_mim_m3_1 w=2.195 l=2.195
* bit 1, 22 fF
xmtnp1 VGP TRIM1 bp1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmtpp1 VGP trimb1 bp1 VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtkp1 bp1 trimb1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcbp1 bp1 FP sky130_fd_pr__cap_mim_m3_1 w=3.167 l=3.167
xmtnn1 VGN TRIM1 bn1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmtpn1 VGN trimb1 bn1 VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtkn1 bn1 trimb1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcbn1 bn1 FN sky130_fd_pr__cap_mim_m3_1 w=3.167 l=3.167
* bit 2, 44 fF
xmtnp2 VGP TRIM2 bp2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtpp2 VGP trimb2 bp2 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtkp2 bp2 trimb2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcbp2 bp2 FP sky130_fd_pr__cap_mim_m3_1 w=4.54 l=4.54
xmtnn2 VGN TRIM2 bn2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtpn2 VGN trimb2 bn2 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtkn2 bn2 trimb2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcbn2 bn2 FN sky130_fd_pr__cap_mim_m3_1 w=4.54 l=4.54
* bit 3, 88 fF
xmtnp3 VGP TRIM3 bp3 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtpp3 VGP trimb3 bp3 VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtkp3 bp3 trimb3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcbp3 bp3 FP sky130_fd_pr__cap_mim_m3_1 w=6.483 l=6.483
xmtnn3 VGN TRIM3 bn3 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtpn3 VGN trimb3 bn3 VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtkn3 bn3 trimb3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcbn3 bn3 FN sky130_fd_pr__cap_mim_m3_1 w=6.483 l=6.483
* bit 4, 176 fF
xmtnp4 VGP TRIM4 bp4 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtpp4 VGP trimb4 bp4 VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmtkp4 bp4 trimb4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcbp4 bp4 FP sky130_fd_pr__cap_mim_m3_1 w=9.231 l=9.231
xmtnn4 VGN TRIM4 bn4 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtpn4 VGN trimb4 bn4 VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmtkn4 bn4 trimb4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcbn4 bn4 FN sky130_fd_pr__cap_mim_m3_1 w=9.231 l=9.231
* bit 5, 352 fF
xmtnp5 VGP TRIM5 bp5 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmtpp5 VGP trimb5 bp5 VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmtkp5 bp5 trimb5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcbp5 bp5 FP sky130_fd_pr__cap_mim_m3_1 w=13.116 l=13.116
xmtnn5 VGN TRIM5 bn5 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmtpn5 VGN trimb5 bn5 VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmtkn5 bn5 trimb5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcbn5 bn5 FN sky130_fd_pr__cap_mim_m3_1 w=13.116 l=13.116

* reset
xmrip rstb RST VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrin rstb RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmrnp VGP RST FP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; about 5 kOhm, C1 discharges in 10 ns
xmrpp VGP rstb FP VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrnn VGN RST FN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrpn VGN rstb FN VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* virtual-ground common-mode hold
* A small pair compares the VG common mode with VCM and steers a push-pull pair of
* 1.8 uA currents into both virtual grounds. Only the common mode is corrected. Each
* side must absorb the DAC's P/N skew with the input cut (5 % of seven units is 0.8 uA
* a side) with the low bias current of ss_cold; the devices are long so that their
* noise stays well under the input resistors'.
xmht ht IB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; 2 uA
xmhsp hd1 VGP ht VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; small gate load on the virtual ground
xmhsn hd1 VGN ht VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmhr hd2 VCM ht VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmhd1 hd1 hd1 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; diode loads keep the hold a one-pole loop
xmhd2 hd2 hd2 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmhm hg hd1 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmhg hg hg VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; long, for low noise in the sinks
xmhkp VGP hg VSS VSS sky130_fd_pr__nfet_01v8 w=1.8 l=8 ad=0.522 as=0.522 pd=4.18 ps=4.18  ; 1.8 uA sinks
xmhkn VGN hg VSS VSS sky130_fd_pr__nfet_01v8 w=1.8 l=8 ad=0.522 as=0.522 pd=4.18 ps=4.18
xmhop VGP hd2 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=3.6 l=4 ad=1.044 as=1.044 pd=7.78 ps=7.78  ; 1.8 uA sources
xmhon VGN hd2 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=3.6 l=4 ad=1.044 as=1.044 pd=7.78 ps=7.78

* DAC references, wide-swing so that the reference sees the cell's own source voltage
xmrps rp1 IDACP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=32 l=12 ad=9.28 as=9.28 pd=64.58 ps=64.58 m=2  ; two units, low Vt keeps IDACP above 0.7 V at ss_cold
xmrpc IDACP vbpc rp1 VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=2
xmrns rn1 IDACN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2  ; two units, not one double width, to keep the ratio
xmrnc IDACN vbnc rn1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2

* cascode gates, 0.38 V across the source unit and 0.47 V across the sink unit
* The PMOS generator hangs from VDDA, so the cascode gate and the source device's drain
* move with the supply. Its resistor tracks R_ref, so the drop is fixed.
xmgps gp1 IDACN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; unit copy
xmgpd gp1 gp1 gp2 VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; cascode replica
xrgp VDDA gp2 VDDA sky130_fd_pr__res_high_po w=0.35 l=84  ; 84 kOhm, over an n-well at VDDA
xmgns gn1 IDACP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=32 l=12 ad=9.28 as=9.28 pd=64.58 ps=64.58  ; unit copy
xmgnd gn1 gn1 gn2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; cascode replica
xrgn gn2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=105  ; 105 kOhm, 0.47 V across the sink unit

* gate filters, 500 kOhm into 40 pF (vbp), 20 pF (vbn, vbpc) and 5 pF (vbnc)
* Every PMOS line is filtered to VDDA and every NMOS line to VSS, so each line follows
* the rail its devices sit on.
xrfp IDACP vbp VDDA sky130_fd_pr__res_high_po w=0.35 l=498  ; 500 kOhm, over an n-well at VDDA
xcfp VDDA vbp sky130_fd_pr__cap_mim_m3_1 w=100 l=100  ; 40 pF in two parts, for less supply ripple on the line at 500 kHz
xcfpb VDDA vbp sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xrfn IDACN vbn VSS sky130_fd_pr__res_high_po w=0.35 l=498  ; 500 kOhm
xcfn vbn VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100  ; 20 pF
xrfpc gp1 vbpc VDDA sky130_fd_pr__res_high_po w=0.35 l=498  ; 500 kOhm, over an n-well at VDDA
xcfpc VDDA vbpc sky130_fd_pr__cap_mim_m3_1 w=100 l=100  ; 20 pF, so the cascodes' gate capacitance cannot pull the line toward their sources
xrfnc gn1 vbnc VSS sky130_fd_pr__res_high_po w=0.35 l=498  ; 500 kOhm
xcfnc vbnc VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50  ; 5 pF

* filter bypass while BYP is high
* The filters have time constants of up to 30 us and would take about 100 us to settle.
* Shorted, the lines follow the references at once. The logic holds BYP for 64 periods
* after reset, because under reset IDACN sits 2.4 mV and the NMOS cascode generator 12 mV
* away from their levels while converting, and lines let go with reset carried that error
* into conversion for 30 us. The lines sit mid-supply, so each PMOS switch has its well on
* the line, away from the body effect.
xmbip bypb BYP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbin bypb BYP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmbpp IDACP bypb vbp vbp sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbpn IDACP BYP vbp VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbpcp gp1 bypb vbpc vbpc sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbpcn gp1 BYP vbpc VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbnp IDACN bypb vbn vbn sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; narrow, its gate at VDDA couples into the line
xmbnn IDACN BYP vbn VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbncp gn1 bypb vbnc vbnc sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbncn gn1 BYP vbnc VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DAC
xdac0 SEL0 SELB0 VGP VGN vbp vbpc vbn vbnc VDDA VSS dac_cell
xdac1 SEL1 SELB1 VGP VGN vbp vbpc vbn vbnc VDDA VSS dac_cell
xdac2 SEL2 SELB2 VGP VGN vbp vbpc vbn vbnc VDDA VSS dac_cell
xdac3 SEL3 SELB3 VGP VGN vbp vbpc vbn vbnc VDDA VSS dac_cell
xdac4 SEL4 SELB4 VGP VGN vbp vbpc vbn vbnc VDDA VSS dac_cell
xdac5 SEL5 SELB5 VGP VGN vbp vbpc vbn vbnc VDDA VSS dac_cell
xdac6 SEL6 SELB6 VGP VGN vbp vbpc vbn vbnc VDDA VSS dac_cell

.ends integrator1
