* HAWCEN top level: blocks, clock buffer, retiming, logic in d_cosim

* clocked-CMOS negative-edge flip-flop with both outputs for one DAC element, in two
* matched paths (D and its complement) so that Q and QB switch together
.subckt retime D CK CKB Q QB VDD VSS
xdi DB D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdin DB D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* path A: master open while CK is high, slave while CK is low
xm1 m1 D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm2 mm CKB m1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm3 mm CK m2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm4 m2 D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs1 s1 mm VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs2 ss CK s1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs3 ss CKB s2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs4 s2 mm VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* path B, the same from DB
xbm1 bm1 DB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbm2 bmm CKB bm1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbm3 bmm CK bm2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbm4 bm2 DB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbs1 bs1 bmm VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbs2 bss CK bs1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbs3 bss CKB bs2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbs4 bs2 bmm VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* outputs: cross-coupled NOR gates, so that each output rises only after the other has
* fallen; both select lines are low for about one gate at every transition, either way,
* and the DAC's PMOS switches then both conduct
xqa1 qa1 bss VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
xqa2 Q QB qa1 VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
xqa3 Q bss VSS VSS sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.18 as=0.18 pd=1.84 ps=1.84
xqa4 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.18 as=0.18 pd=1.84 ps=1.84
xqb1 qb1 ss VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
xqb2 QB Q qb1 VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
xqb3 QB ss VSS VSS sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.18 as=0.18 pd=1.84 ps=1.84
xqb4 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.18 as=0.18 pd=1.84 ps=1.84
.ends retime

.subckt hawcen_inv A Y VDD VSS wp=0.84 wn=0.42
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
.ends hawcen_inv

* Y = not (A and B), for the integrators' reset
.subckt hawcen_nand2 A B Y VDD VSS
xpa Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpb Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xna Y A nab VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the inverter's nfet for the stack
xnb nab B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends hawcen_nand2

* CAL high holds the loop in reset and puts the quantizer into its offset search: inputs
* shorted, every reference on VCM, so that THERM shows each comparator's decision at zero.
* CTRIMk4..CTRIMk0 is comparator k's offset trim code (16 balanced, a higher code lowers
* its threshold by about 1.2 mV a step), which the search sets (doc/datasheet.md).
.subckt hawcen VDDA VDDD VSS INP INN VREFP VREFN CLK RST_N
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CAL
+ CTRIM00 CTRIM01 CTRIM02 CTRIM03 CTRIM04 CTRIM10 CTRIM11 CTRIM12 CTRIM13 CTRIM14 CTRIM20 CTRIM21 CTRIM22 CTRIM23 CTRIM24 CTRIM30 CTRIM31 CTRIM32 CTRIM33 CTRIM34
+ CTRIM40 CTRIM41 CTRIM42 CTRIM43 CTRIM44 CTRIM50 CTRIM51 CTRIM52 CTRIM53 CTRIM54 CTRIM60 CTRIM61 CTRIM62 CTRIM63 CTRIM64
+ THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 SUM0 SUM1 SUM2
+ rff1_l=20 rff2_l=20 reld_l=200 rg_l=900

* clock buffer: ck for the comparators, ckr and ckrb for the retiming
xck1 CLK ckn VDDA VSS hawcen_inv wp=2.52 wn=1.26
xck2 ckn ck VDDA VSS hawcen_inv wp=7.56 wn=3.78
xck3 ckn ckr VDDA VSS hawcen_inv wp=5.04 wn=2.52
xck4 ckr ckrb VDDA VSS hawcen_inv wp=5.04 wn=2.52
* estimated wire load on the clock trunks
cwire_ck ck VSS 60f
cwire_ckr ckr VSS 40f
cwire_ckrb ckrb VSS 40f

* reset, active high inside: RST_N low, or CAL high for the comparators' offset search,
* which needs the integrators held
xcalb CAL calb VDDA VSS hawcen_inv wp=0.84 wn=0.42
xrst RST_N calb rst VDDA VSS hawcen_nand2

* refx and refy carry the reference current to R_ref in the first integrator while the bias
* loops hold them at VREFP and VREFN, so wire between the bias cell and the resistor adds to
* R_ref. Route the current and the loops' sense (gates of xma1 and xmb1) as separate wires
* that join only at the resistor's heads, REFX and REFY.
xbias VREFP VREFN ib1 ib2 ibq idacp idacn refx refy VDDA VSS bias

xint1 INP INN vg1p vg1n y1p y1n y1p y1n y2p y2n
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 selb0 selb1 selb2 selb3 selb4 selb5 selb6
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 rst byp vcm ib1 idacp idacn refx refy VDDA VSS integrator1 rg_l={rg_l}

xint2 y1p y1n vg2p vg2n y2p y2n y2p y2n
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 rst vcm ib2 VDDA VSS integrator2

* estimated wire loads between the blocks: the virtual grounds and outputs of the first
* integrator, y2 on its long way back to R_g, and the DAC selects across the core
cwire_vg1p vg1p VSS 20f
cwire_vg1n vg1n VSS 20f
cwire_y1p y1p VSS 40f
cwire_y1n y1n VSS 40f
cwire_y2p y2p VSS 60f
cwire_y2n y2n VSS 60f
cwire_sel0 sel0 VSS 20f
cwire_sel1 sel1 VSS 20f
cwire_sel2 sel2 VSS 20f
cwire_sel3 sel3 VSS 20f
cwire_sel4 sel4 VSS 20f
cwire_sel5 sel5 VSS 20f
cwire_sel6 sel6 VSS 20f
cwire_selb0 selb0 VSS 20f
cwire_selb1 selb1 VSS 20f
cwire_selb2 selb2 VSS 20f
cwire_selb3 selb3 VSS 20f
cwire_selb4 selb4 VSS 20f
cwire_selb5 selb5 VSS 20f
cwire_selb6 selb6 VSS 20f

* y1 enters the sum crossed, because the first integrator inverts once more than the second
xsum y1n y1p y2p y2n
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 selb0 selb1 selb2 selb3 selb4 selb5 selb6
+ vqp vqn VDDA VSS summing rff1_l={rff1_l} rff2_l={rff2_l} reld_l={reld_l}

xq vqp vqn VREFP VREFN ck d0 d1 d2 d3 d4 d5 d6 vcm ibq CAL
+ CTRIM00 CTRIM01 CTRIM02 CTRIM03 CTRIM04 CTRIM10 CTRIM11 CTRIM12 CTRIM13 CTRIM14 CTRIM20 CTRIM21 CTRIM22 CTRIM23 CTRIM24 CTRIM30 CTRIM31 CTRIM32 CTRIM33 CTRIM34
+ CTRIM40 CTRIM41 CTRIM42 CTRIM43 CTRIM44 CTRIM50 CTRIM51 CTRIM52 CTRIM53 CTRIM54 CTRIM60 CTRIM61 CTRIM62 CTRIM63 CTRIM64
+ VDDA VSS quantizer

* logic: comparator code in, element selects and output code out
aain [CAL ck RST_N d6 d5 d4 d3 d2 d1 d0] [dcal dck drst dd6 dd5 dd4 dd3 dd2 dd1 dd0] hawcen_in
alogic [dcal dck drst dd6 dd5 dd4 dd3 dd2 dd1 dd0]
+ [dbyp dsum2 dsum1 dsum0 dt6 dt5 dt4 dt3 dt2 dt1 dt0 ds6 ds5 ds4 ds3 ds2 ds1 ds0] hawcen_logic
aaout [ds0 ds1 ds2 ds3 ds4 ds5 ds6] [lsel0 lsel1 lsel2 lsel3 lsel4 lsel5 lsel6] hawcen_out
aabyp [dbyp] [byp] hawcen_out
aacode [dt0 dt1 dt2 dt3 dt4 dt5 dt6 dsum0 dsum1 dsum2]
+ [THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 SUM0 SUM1 SUM2] hawcen_out
.model hawcen_in adc_bridge(in_low={0.4*vddd} in_high={0.6*vddd} rise_delay=50p fall_delay=50p)
.model hawcen_out dac_bridge(out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise=100p t_fall=100p)
* the selects leave the logic 0.4 ns after the falling edge, as a clock-to-output delay,
* which is the retiming flip-flops' hold margin
.model hawcen_logic d_cosim simulation="$ROOT/build/logic/hawcen_logic.so" delay=0.4n

* retiming on the falling edge, then the DAC cells and ELD drivers
xr0 lsel0 ckr ckrb sel0 selb0 VDDA VSS retime
xr1 lsel1 ckr ckrb sel1 selb1 VDDA VSS retime
xr2 lsel2 ckr ckrb sel2 selb2 VDDA VSS retime
xr3 lsel3 ckr ckrb sel3 selb3 VDDA VSS retime
xr4 lsel4 ckr ckrb sel4 selb4 VDDA VSS retime
xr5 lsel5 ckr ckrb sel5 selb5 VDDA VSS retime
xr6 lsel6 ckr ckrb sel6 selb6 VDDA VSS retime
.ends hawcen
