HAWCEN psrr: rejection from VDDA to the first integrator's differential output at 500 kHz
.include $ROOT/netlist/dac_cell.spice
.include $ROOT/netlist/integrator1.spice

.param trim=32

* supply with ripple, bias from ideal current sources
vdda vdda 0 dc {vdd} ac 1
ib vdda ib 10u
idacp idacp 0 9u
idacn vdda idacn 9u
vcmref vcmr 0 0.9
rvcm vcmr vcm 60k

* input at VCM from a supply-independent reference, DC servo on the output difference
gservo 0 servo op on 1m
cservo servo 0 10
rservo servo 0 1meg
einp inps 0 vol='0.9+max(-0.3,min(0.3,v(servo)/2))'
einn inns 0 vol='0.9-max(-0.3,min(0.3,v(servo)/2))'
rsrcp inps inp 50
rsrcn inns inn 50

* loads
vmid mid 0 0.9
rffp op mid 6k
rffn on mid 6k
r2p op mid 50k
r2n on mid 50k
cwop op 0 50f
cwon on 0 50f

* logic levels come from VDDA and carry its ripple
rhi vdda hil 50
etrim0 trim0 0 vdda 0 {floor(trim/1)-2*floor(trim/2)}
etrim1 trim1 0 vdda 0 {floor(trim/2)-2*floor(trim/4)}
etrim2 trim2 0 vdda 0 {floor(trim/4)-2*floor(trim/8)}
etrim3 trim3 0 vdda 0 {floor(trim/8)-2*floor(trim/16)}
etrim4 trim4 0 vdda 0 {floor(trim/16)-2*floor(trim/32)}
etrim5 trim5 0 vdda 0 {floor(trim/32)-2*floor(trim/64)}

* DAC code 4 high, 3 low; RST low
xdut inp inn vgp vgn op on op on hil hil hil hil 0 0 0 0 0 0 0 hil hil hil trim0 trim1 trim2 trim3 trim4 trim5 0 vcm ib idacp idacn vdda 0 integrator1

.nodeset v(servo)=0 v(op)=0.9 v(on)=0.9 v(vgp)=0.9 v(vgn)=0.9

.control
op
let offp = 1000*(v(op)-0.9)
let offn = 1000*(v(on)-0.9)
let offset = offp
if abs(offn) > abs(offp)
  let offset = offn
end
echo "op_offset_mv = $&offset"
if abs(offset) > 50
  echo "output not within 50 mV of VCM, no figures"
  quit 1
end

ac lin 1 500k 500k
let gain = abs(v(op)-v(on))
if gain <= 0
  echo "no differential response, mismatch not applied"
  quit 1
end
let psrr = -db(gain)
echo "psrr_db = $&psrr"
.endc
.end
