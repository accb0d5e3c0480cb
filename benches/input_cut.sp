HAWCEN input_cut: first integrator with its input opened and a 5 % P/N skew of the DAC
.include $ROOT/netlist/bias.spice
.include $ROOT/netlist/dac_cell.spice
.include $ROOT/netlist/integrator1.spice
.include $ROOT/netlist/reference_resistor.spice
.include $ROOT/netlist/resonator_resistor.spice

* supplies and references through 50 ohm, loaded by the quantizer ladder
vdda vdda 0 {vdd}
vhi hi 0 {vddd}
vpsrc psrc 0 1.025
vnsrc nsrc 0 0.775
rps psrc vrefp 50
rns nsrc vrefn 50
rlad1 vrefp lad1 30k
rlad2 lad1 lad2 30k
rlad3 lad2 lad3 30k
rlad4 lad3 vcm 30k
rlad5 vcm lad5 30k
rlad6 lad5 lad6 30k
rlad7 lad6 lad7 30k
rlad8 lad7 vrefn 30k

* one bias cell per integrator; P instance gets 0.45 uA more at IDACP, N instance at IDACN
xbiasp vrefp vrefn ib1p ib2p ibqp idacpp idacnp refxp refyp vdda 0 bias
xbiasn vrefp vrefn ib1n ib2n ibqn idacpn idacnn refxn refyn vdda 0 bias
vmibp ib1p ibp 0
vmibn ib1n ibn 0
xl2p ib2p ib2p 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlqp ibqp ibqp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl2n ib2n ib2n 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlqn ibqn ibqn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
iskewp idacpp 0 0.45u
iskewn vdda idacnn 0.45u

* input at 0.9 V through 50 ohm, opened at 1 us
vin0 in0 0 0.9
vcut cut 0 pwl(0 1 1u 1 1.0001u 0)
.model inswitch sw(vt=0.5 vh=0.1 ron=50 roff=1g)
sinpp in0 inpp cut 0 inswitch
sinnp in0 innp cut 0 inswitch
sinpn in0 inpn cut 0 inswitch
sinnn in0 innn cut 0 inswitch

* reset for the first 200 ns gives the integrators a defined start
vrsts rsts 0 pwl(0 {vddd} 200n {vddd} 200.1n 0)
rrst rsts rst 50

* DAC: cell 3 toggles every sample at 64 MS/s so that the differential current averages
* to zero, cells 0 to 2 are high and 4 to 6 low
vsel sels 0 pulse(0 {vddd} 15.625n 100p 100p 15.525n 31.25n)
vselb selbs 0 pulse({vddd} 0 15.625n 100p 100p 15.525n 31.25n)
rsel sels sel3 50
rselb selbs selb3 50
rhi hi hil 50

* loads: summing resistor, second integrator input, wire
vmid mid 0 0.9
rffpp opp mid 6k
rffnp onp mid 6k
r2pp opp mid 50k
r2np onp mid 50k
cwpp opp 0 50f
cwnp onp 0 50f
rffpn opn mid 6k
rffnn onn mid 6k
r2pn opn mid 50k
r2nn onn mid 50k
cwpn opn 0 50f
cwnn onn 0 50f

* R_g's far ends on their own virtual grounds: it carries no current, as the second integrator is not here
xdutp inpp innp vgpp vgnp opp onp opp onp vgnp vgpp hil hil hil sel3 0 0 0 0 0 0 selb3 hil hil hil 0 0 0 0 0 hil rst rst vcm ibp idacpp idacnp refxp refyp vdda 0 integrator1
xdutn inpn innn vgpn vgnn opn onn opn onn vgnn vgpn hil hil hil sel3 0 0 0 0 0 0 selb3 hil hil hil 0 0 0 0 0 hil rst rst vcm ibn idacpn idacnn refxn refyn vdda 0 integrator1

.control
save v(vgpp) v(vgnp) v(opp) v(onp) v(vgpn) v(vgnn) v(opn) v(onn) v(vcm) vmibp#branch vmibn#branch
save @m.xdutp.xota.xm1a.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdutp.xota.xm1b.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xdutn.xota.xm1a.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdutn.xota.xm1b.msky130_fd_pr__nfet_01v8_lvt[id]
tran 0.5n 20u

* virtual-ground common mode against 0.9 V, from the end of reset
let vgcmp = (v(vgpp)+v(vgnp))/2
let vgcmn = (v(vgpn)+v(vgnn))/2
meas tran vgp_hi max vgcmp from=0.5u to=20u
meas tran vgp_lo min vgcmp from=0.5u to=20u
meas tran vgn_hi max vgcmn from=0.5u to=20u
meas tran vgn_lo min vgcmn from=0.5u to=20u
let vg_dev = 1000*max(max(abs(vgp_hi-0.9), abs(vgp_lo-0.9)), max(abs(vgn_hi-0.9), abs(vgn_lo-0.9)))

* output common mode against VCM
let ocmp = (v(opp)+v(onp))/2-v(vcm)
let ocmn = (v(opn)+v(onn))/2-v(vcm)
meas tran ocp_hi max ocmp from=0.5u to=20u
meas tran ocp_lo min ocmp from=0.5u to=20u
meas tran ocn_hi max ocmn from=0.5u to=20u
meas tran ocn_lo min ocmn from=0.5u to=20u
let out_dev = 1000*max(max(abs(ocp_hi), abs(ocp_lo)), max(abs(ocn_hi), abs(ocn_lo)))

* input pair current against its value before the cut
let ipairp = @m.xdutp.xota.xm1a.msky130_fd_pr__nfet_01v8_lvt[id]+@m.xdutp.xota.xm1b.msky130_fd_pr__nfet_01v8_lvt[id]
let ipairn = @m.xdutn.xota.xm1a.msky130_fd_pr__nfet_01v8_lvt[id]+@m.xdutn.xota.xm1b.msky130_fd_pr__nfet_01v8_lvt[id]
meas tran ipp_ref avg ipairp from=0.5u to=1u
meas tran ipn_ref avg ipairn from=0.5u to=1u
meas tran ipp_hi max ipairp from=1u to=20u
meas tran ipp_lo min ipairp from=1u to=20u
meas tran ipn_hi max ipairn from=1u to=20u
meas tran ipn_lo min ipairn from=1u to=20u
let pair_dev = 100*max(max(abs(ipp_hi/ipp_ref-1), abs(ipp_lo/ipp_ref-1)), max(abs(ipn_hi/ipn_ref-1), abs(ipn_lo/ipn_ref-1)))

* IB1 into the opamp against its value before the cut
let ibiasp = vmibp#branch
let ibiasn = vmibn#branch
meas tran ibp_ref avg ibiasp from=0.5u to=1u
meas tran ibn_ref avg ibiasn from=0.5u to=1u
meas tran ibp_hi max ibiasp from=1u to=20u
meas tran ibp_lo min ibiasp from=1u to=20u
meas tran ibn_hi max ibiasn from=1u to=20u
meas tran ibn_lo min ibiasn from=1u to=20u
let bias_dev = 100*max(max(abs(ibp_hi/ibp_ref-1), abs(ibp_lo/ibp_ref-1)), max(abs(ibn_hi/ibn_ref-1), abs(ibn_lo/ibn_ref-1)))

* a reference current below 1 uA means the cell or the bias never started
if abs(ipp_ref) < 1e-6 | abs(ipn_ref) < 1e-6 | abs(ibp_ref) < 1e-6 | abs(ibn_ref) < 1e-6
  echo "no current in the input pair or bias before the cut, no figures"
  quit 1
end

echo "vg_cm_dev_mv = $&vg_dev"
echo "out_cm_dev_mv = $&out_dev"
echo "pair_current_dev_pct = $&pair_dev"
echo "bias_current_dev_pct = $&bias_dev"
.endc
.end
