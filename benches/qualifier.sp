Mikab enable qualifier: power-up, filter train, 20 us off, lock-out event
.include cells/mikab_qualifier.spice

xqualifier vdda 0 en uvb enf enq enb mikab_qualifier
Cenq enq 0 60f
Cenb enb 0 60f
Cenf enf 0 20f

* supply up in 1 us, with en tied to it
Vsupply vdda 0 pwl(0 0 1u {vdd})

* Low pulses of 10 to 40 ns in 2 ns steps, 3 us apart, so that every restart can finish
* before the next pulse. Widths are taken between the 50% points of the 2 ns edges.
* Then en is low from 58 to 78 us.
.param t0=8u per=3u
Venable enable 0 pwl(0 0 1u {vdd}
+ {t0+0*per} {vdd} {t0+0*per+2n} 0 {t0+0*per+10n} 0 {t0+0*per+12n} {vdd}
+ {t0+1*per} {vdd} {t0+1*per+2n} 0 {t0+1*per+12n} 0 {t0+1*per+14n} {vdd}
+ {t0+2*per} {vdd} {t0+2*per+2n} 0 {t0+2*per+14n} 0 {t0+2*per+16n} {vdd}
+ {t0+3*per} {vdd} {t0+3*per+2n} 0 {t0+3*per+16n} 0 {t0+3*per+18n} {vdd}
+ {t0+4*per} {vdd} {t0+4*per+2n} 0 {t0+4*per+18n} 0 {t0+4*per+20n} {vdd}
+ {t0+5*per} {vdd} {t0+5*per+2n} 0 {t0+5*per+20n} 0 {t0+5*per+22n} {vdd}
+ {t0+6*per} {vdd} {t0+6*per+2n} 0 {t0+6*per+22n} 0 {t0+6*per+24n} {vdd}
+ {t0+7*per} {vdd} {t0+7*per+2n} 0 {t0+7*per+24n} 0 {t0+7*per+26n} {vdd}
+ {t0+8*per} {vdd} {t0+8*per+2n} 0 {t0+8*per+26n} 0 {t0+8*per+28n} {vdd}
+ {t0+9*per} {vdd} {t0+9*per+2n} 0 {t0+9*per+28n} 0 {t0+9*per+30n} {vdd}
+ {t0+10*per} {vdd} {t0+10*per+2n} 0 {t0+10*per+30n} 0 {t0+10*per+32n} {vdd}
+ {t0+11*per} {vdd} {t0+11*per+2n} 0 {t0+11*per+32n} 0 {t0+11*per+34n} {vdd}
+ {t0+12*per} {vdd} {t0+12*per+2n} 0 {t0+12*per+34n} 0 {t0+12*per+36n} {vdd}
+ {t0+13*per} {vdd} {t0+13*per+2n} 0 {t0+13*per+36n} 0 {t0+13*per+38n} {vdd}
+ {t0+14*per} {vdd} {t0+14*per+2n} 0 {t0+14*per+38n} 0 {t0+14*per+40n} {vdd}
+ {t0+15*per} {vdd} {t0+15*per+2n} 0 {t0+15*per+40n} 0 {t0+15*per+42n} {vdd}
+ 58u {vdd} 58.002u 0 78u 0 78.002u {vdd})
Renable enable en 1k

* lock-out stand-in: high with vdda up to 1.45 V, then high again from 82 to 87 us
.param tuv={1.45/vdd*1u}
Vlockout lockout 0 pwl(0 0 {tuv} 1.45 {tuv+2n} 0 82u 0 82.002u {vdd} 87u {vdd} 87.002u 0)
Rlockout lockout uvb 10k

.control
set num_threads=1
tran 1n 92u 0 2n

* These times repeat t0, per and the edges of the sources above.
let t0 = 8e-6
let per = 3e-6
meas tran supply avg v(vdda) from=5e-6 to=6e-6
let half = supply/2
let tuv = 1.45/supply*1e-6

* power-up
let powerup_max = -1
let powerup_rise = -1
meas tran powerup_max max v(enq) from=0 to=$&tuv
meas tran powerup_rise when v(enq)=$&half rise=1
let powerup_enq_max_v = powerup_max
let powerup_off_us = (powerup_rise - tuv)*1e6
print powerup_enq_max_v powerup_off_us

* static current with en high, after the power-up restart
let iq_high = 1
meas tran iq_high avg i(vsupply) from=5e-6 to=6e-6
let iq_high_na = -iq_high*1e9
print iq_high_na

* filter train
* A pulse sets the latch when enq falls below half supply in its own window. The
* shortest one that does must still give a full off time (filter_off_us).
let k = 0
let first = -1
let sets = 0
let enf_short_min = 99
let enq_quiet_min = 99
dowhile k < 16
  let ta = t0 + k*per
  let tb = ta + per - 0.1e-6
  let window_min = 99
  meas tran window_min min v(enq) from=$&ta to=$&tb
  if window_min < half
    let sets = sets + 1
    if first < 0
      let first = k
      let first_fall = -1
      let first_rise = -1
      meas tran first_fall when v(enq)=$&half fall=1 from=$&ta
      meas tran first_rise when v(enq)=$&half rise=1 from=$&ta
    end
  else
    let window_enf = 99
    meas tran window_enf min v(enf) from=$&ta to=$&tb
    if window_enf < enf_short_min
      let enf_short_min = window_enf
    end
    if window_min < enq_quiet_min
      let enq_quiet_min = window_min
    end
  end
  let k = k + 1
end
let filter_ns = 10 + 2*first
let filter_sets = sets
let filter_monotonic = 0
if first >= 0
  if sets = 16 - first
    let filter_monotonic = 1
  end
end
let filter_off_us = (first_rise - first_fall)*1e6
print filter_ns filter_sets filter_monotonic enf_short_min enq_quiet_min filter_off_us

* off time of the 30 ns pulse
let ta = t0 + 10*per
let off_fall = -1
let off_rise = -1
meas tran off_fall when v(enq)=$&half fall=1 from=$&ta
meas tran off_rise when v(enq)=$&half rise=1 from=$&ta
let off_delay_ns = (off_fall - ta)*1e9
let off_us = (off_rise - off_fall)*1e6
print off_delay_ns off_us

* en low for 20 us
let long_fall = -1
let enf_fall = -1
let en_rise = -1
let enf_rise = -1
let release = -1
meas tran long_fall when v(enq)=$&half fall=1 from=57e-6
meas tran enf_fall when v(enf)=$&half fall=1 from=57e-6
meas tran en_rise when v(en)=$&half rise=1 from=77e-6
meas tran enf_rise when v(enf)=$&half rise=1 from=77e-6
meas tran release when v(enq)=$&half rise=1 from=77e-6
let long_fall_ns = (long_fall - 58e-6)*1e9
let enf_fall_ns = (enf_fall - 58e-6)*1e9
let enf_rise_ns = (enf_rise - en_rise)*1e9
let release_ns = (release - en_rise)*1e9
print long_fall_ns enf_fall_ns enf_rise_ns release_ns

* static current with en low, after the timer has finished
let iq_low = 1
meas tran iq_low avg i(vsupply) from=76e-6 to=77e-6
let iq_low_na = -iq_low*1e9
print iq_low_na

* lock-out event
let uv_rise = -1
let uv_fall = -1
let uv_enq_fall = -1
let uv_enq_rise = -1
meas tran uv_rise when v(uvb)=$&half rise=1 from=81e-6
meas tran uv_fall when v(uvb)=$&half fall=1 from=81e-6
meas tran uv_enq_fall when v(enq)=$&half fall=1 from=81e-6
meas tran uv_enq_rise when v(enq)=$&half rise=1 from=$&uv_fall
let uv_delay_ns = (uv_enq_fall - uv_rise)*1e9
let uv_off_us = (uv_enq_rise - uv_fall)*1e6
print uv_delay_ns uv_off_us

* measures that found no event, and a 30 ns pulse that did not set the latch
let missing = 0
foreach event powerup_max powerup_rise first_fall first_rise off_fall off_rise long_fall enf_fall en_rise enf_rise release uv_rise uv_fall uv_enq_fall uv_enq_rise
  if $event < 0
    let missing = missing + 1
  end
end
if first < 0
  let missing = missing + 1
end
if off_delay_ns > 100
  let missing = missing + 1
end
print missing
.endc
.end
