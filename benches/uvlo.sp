Mikab under-voltage lock-out: trips, currents, start-up pulse, sag detection and supply ramps
.include cells/mikab_uvlo.spice

* sequence on the first copy
* supply up with enf low (off current), enf rises (pulse), settled (on current), a triangle
* down to 1.1 V and back at 20 mV/us (trips), then a sag to 1.2 V with 1 us edges
.param ttri={(vdd-1.1)/0.02*1u}
.param tsag={60u+2*ttri}
Vsupply supply 0 pwl(0 0 1u {vdd} 40u {vdd} {40u+ttri} 1.1 {40u+2*ttri} {vdd} {tsag} {vdd} {tsag+1u} 1.2
+ {tsag+6u} 1.2 {tsag+7u} {vdd})
Rsupply supply vdda 1
Venable enable 0 pwl(0 0 10u 0 10.01u {vdd})
Renable enable enf 1k
Xdut vdda 0 enf uvb mikab_uvlo
Cuvb uvb 0 20f

* 1 us supply ramp, enf tied to vdda
Vramp rsupply 0 pwl(0 0 1u {vdd})
Rramp rsupply rvdda 1
Rrampen rvdda renf 1k
Xramp rvdda 0 renf ruvb mikab_uvlo
Cruvb ruvb 0 20f

* 1 ms supply ramp, enf tied to vdda
Vslow ssupply 0 pwl(0 0 1m {vdd})
Rslow ssupply svdda 1
Rslowen svdda senf 1k
Xslow svdda 0 senf suvb mikab_uvlo
Csuvb suvb 0 20f

.save v(vdda) v(uvb) i(vsupply) v(rvdda) v(ruvb) v(svdda) v(suvb)
.control
set num_threads=1
* All three copies start from the zero state, as a block does after a long time unpowered.
tran 5n 1.2m 0 20n uic

let half = v(uvb) - v(vdda)/2
let rhalf = v(ruvb) - v(rvdda)/2
let shalf = v(suvb) - v(svdda)/2
meas tran vtop find v(vdda) at=35u
let tsag = 60e-6 + 2*(vtop - 1.1)/0.02*1e-6

* A failed measure keeps the value it had, so each starts at a mark and is checked after.
let mark = -1e9
let off_a = mark
let on_a = mark
let glitch_v = mark
let trip_fall_v = mark
let trip_rise_v = mark
let t_cross = mark
let t_uvb = mark
let t_back = mark
let ramp_high_v = mark
let t_release = mark
let ramp_release_v = mark
let slow_high_v = mark
let slow_release_v = mark
let t_rhigh = mark
let t_ramp13 = mark
let t_sstart = mark
let t_slow13 = mark
let ramp_low_v = mark
let slow_low_v = mark

* currents
meas tran off_a avg i(vsupply) from=5u to=10u
meas tran on_a avg i(vsupply) from=30u to=39u

* start-up pulse
meas tran glitch_v max v(uvb) from=10u to=39u

* trips
meas tran trip_fall_v find v(vdda) when half=0 rise=1 from=40u
meas tran trip_rise_v find v(vdda) when half=0 fall=1 from=40u

* sag
meas tran t_cross when v(vdda)=trip_fall_v fall=1 from=tsag
meas tran t_uvb when half=0 rise=1 from=tsag
meas tran t_back when half=0 fall=1 from=tsag

* 1 us ramp
meas tran ramp_high_v find v(rvdda) when rhalf=0 rise=1
meas tran t_release when rhalf=0 fall=last
meas tran ramp_release_v find v(rvdda) when rhalf=0 fall=last
meas tran t_rhigh when rhalf=0 rise=1
let t_rstart = t_rhigh + 20e-9
meas tran t_ramp13 when v(rvdda)=1.3 rise=1
meas tran ramp_low_v min rhalf from=t_rstart to=t_ramp13

* 1 ms ramp
meas tran slow_high_v find v(svdda) when shalf=0 rise=1
meas tran slow_release_v find v(svdda) when shalf=0 fall=last
let above = slow_high_v + 0.1
meas tran t_sstart when v(svdda)=above rise=1
meas tran t_slow13 when v(svdda)=1.3 rise=1
meas tran slow_low_v min shalf from=t_sstart to=t_slow13

let missing = (off_a = mark) + (on_a = mark) + (glitch_v = mark) + (trip_fall_v = mark) + (trip_rise_v = mark)
let missing = missing + (t_cross = mark) + (t_uvb = mark) + (t_back = mark) + (ramp_high_v = mark) + (t_release = mark) + (ramp_release_v = mark)
let missing = missing + (slow_high_v = mark) + (slow_release_v = mark) + (t_rhigh = mark) + (t_ramp13 = mark)
let missing = missing + (t_sstart = mark) + (t_slow13 = mark) + (ramp_low_v = mark) + (slow_low_v = mark)

* figures
* detect_ns is negative when uvb rises before vdda has fallen to the slow trip. ramp_high_v is
* the vdda at which uvb first passes vdda/2, and release_us counts from the top of the 1 us
* ramp to uvb's last fall through vdda/2. ramp_low_v is the lowest uvb - vdda/2 from
* ramp_high_v until vdda reaches 1.3 V, so a positive value means uvb stayed high. The slow_
* figures are the same on the 1 ms ramp, with the window from 0.1 V above slow_high_v.
echo
echo "figures"
let ioff_na = -1e9*off_a
let ion_ua = -1e6*on_a
let hyst_mv = 1e3*(trip_rise_v - trip_fall_v)
let detect_ns = 1e9*(t_uvb - t_cross)
let sag_release_us = 1e6*(t_back - (tsag + 6e-6))
let release_us = 1e6*(t_release - 1e-6)
print missing
print trip_fall_v trip_rise_v hyst_mv
print ion_ua ioff_na glitch_v
print detect_ns sag_release_us
print ramp_high_v ramp_release_v release_us ramp_low_v
print slow_high_v slow_release_v slow_low_v
.endc
.end
