* bias_ref_startup: vcm's loop released from its zero state with the supply and reference up
Bref 0 ibias I = 100n*(temper+273.15)/300.15
Vdd vdd 0 {vdd}
Vrng rng 0 0
Vpd pd 0 0
Xbr vdd 0 ibias rng pd vbp1 vbp4 vbpb vcm vbnb pdb bias_ref

* the DACs' diodes, each behind its always-on switch
XP1 x1 vbp1 vdd vdd sg13_lv_pmos w=2u l=10u m=54
XP1S vbp1 0 x1 vdd sg13_hv_pmos w=0.3u l=4u m=54
XP4 x4 vbp4 vdd vdd sg13_lv_pmos w=2u l=10u m=21
XP4S vbp4 0 x4 vdd sg13_hv_pmos w=0.3u l=4u m=21

* The hold: 1 mS from MA's diode node va to vss, falling linearly to nothing from 10 to 50 us.
* A conductance that fades injects no charge, unlike a supply ramp, whose coupling alone can start
* the loop.
Vhold hold 0 0
Bhold xbr.va 0 I = 1m*v(hold)*v(xbr.va)

* No conductance of the simulator's own to start the loop (ngspice's default is 1e-12 S)
.option gmin=1e-18

.control
* settled vcm, hold off
op
let vcm_settled = v(vcm)
echo "vcm_settled_v = $&vcm_settled"

* zero state held at the full supply, released by 50 us, read 1 ms later
alter @vhold[pwl] = [ 0 1 10u 1 50u 0 ]
tran 1u 2.05m 0 2u
meas tran vcm_held find v(vcm) at=5u
meas tran vcm_100u find v(vcm) at=150u
meas tran vcm_250u find v(vcm) at=300u
meas tran vcm_500u find v(vcm) at=550u
meas tran vcm_1m find v(vcm) at=1.05m
meas tran vcm_2m find v(vcm) at=2.05m
let vcm_err_mv = 1e3*abs(vcm_1m - op1.vcm_settled)
echo "vcm_held_v = $&vcm_held"
echo "vcm_err_mv = $&vcm_err_mv"
.endc
.end
