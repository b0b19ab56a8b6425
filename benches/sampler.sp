foreflash-sar sampler: tracking, switch matching, boosted gate and power
* ==============================================================================
* sampler.sp    One bootstrapped sampler with its real loads
* ==============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include design/sampler.sp
.include design/cdac.sp
.include design/cdac_drive.sp
.option num_threads=1
.param vdd=1.8 vref=1.2

* The sampler has its own supply so that its power is measured alone. Top
* plates sit on a 0.6 V source as the comparators' resets hold them, so the
* figures leave out the reset switches. Drivers set groups 0 to 3 and 7 to
* vref and the rest to vss between tracking phases, so every switch turns on
* from a full-swing bottom plate.

* --------------------------------------------------------------------- supplies
Vsampler     vdd_sampler    0        {vdd}
Vlogic       vdd            0        {vdd}
Vcommon      vcm            0        0.6
Vreference   vref_source    0        {vref}
Rreference   vref_source    vref_wire 10
Lreference   vref_wire      vref     1n
Cdecouple    vref           0        20p

* ------------------------------------ input, 18.33 MHz, 0.6 V amplitude, 50 ohm
* The second fall of sw (34.1 ns) meets a rising zero crossing of the input,
* where the slope is 69 mV/ns.
Vinput       vin_source     0        sin(0.6 0.6 18.33meg 0 0 135)
Rinput       vin_source     vin      50

* -------------------------------------------- sw from a kit buffer, 25 ns frame
Vsw          sw_source      0        pulse(0 {vdd} 3.5n 100p 100p 5.4n 25n)
xsw         sw_source 0 0 vdd vdd sw sky130_fd_sc_hd__buf_4

* ------------------------------------------- driver enables through kit buffers
Venable      enable_source  0        pulse(0 {vdd} 11.0n 100p 100p 14.0n 25n)
xenable     enable_source 0 0 vdd vdd enable sky130_fd_sc_hd__buf_4
xdrive      enable enable enable enable 0 0 0 enable 0 0 0 0 0 0 enable enable enable 0 enable enable enable
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vref vdd 0 cdac_drive

* ------------------------------------------------------------ sampler and loads
xsampler    vin sw d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 f1 f2 f3 f4 f5 f6 f7 vdd_sampler 0 sampler
xdac        vcm vcm d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm 0 cdac
* flash bottom plates: a w=5 l=5 MIM each, 5 fF of tap switch junctions and
* the 10 fF of the 15 um plate wire (wire_plates)
XCF1         vcm            f1       sky130_fd_pr__cap_mim_m3_1  w=5 l=5
XCF2         vcm            f2       sky130_fd_pr__cap_mim_m3_1  w=5 l=5
XCF3         vcm            f3       sky130_fd_pr__cap_mim_m3_1  w=5 l=5
XCF4         vcm            f4       sky130_fd_pr__cap_mim_m3_1  w=5 l=5
XCF5         vcm            f5       sky130_fd_pr__cap_mim_m3_1  w=5 l=5
XCF6         vcm            f6       sky130_fd_pr__cap_mim_m3_1  w=5 l=5
XCF7         vcm            f7       sky130_fd_pr__cap_mim_m3_1  w=5 l=5
CJF1         f1             0        15f
CJF2         f2             0        15f
CJF3         f3             0        15f
CJF4         f4             0        15f
CJF5         f5             0        15f
CJF6         f6             0        15f
CJF7         f7             0        15f

.control
save v(sw) v(vin) v(vin_source) v(vdd_sampler) i(Vsampler) v(xsampler.gate) v(xsampler.boost_top)
+ v(xsampler.boost_bottom) v(xsampler.pull) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(f1) v(f2) v(f3) v(f4) v(f5) v(f6) v(f7)
tran 20p 80n
let failed = 0
let half = v(vdd_sampler)[0] / 2

* sampling instant: the second fall of sw
let fall = -1
meas tran fall when v(sw)=$&half fall=2
let first = -1
meas tran first when v(sw)=$&half rise=1
let fourth = -1
meas tran fourth when v(sw)=$&half rise=4
if fall < 0 or first < 0 or fourth < 0
  let failed = 1
end

* lag behind the 50 ohm source in steady tracking, 0.3 ns before the edge,
* where no switching edge feeds through
let steady = fall - 3e-10
let early = -1
let late = -1
let source = -1
let before = steady - 2e-11
let after = steady + 2e-11
meas tran early find v(vin_source) at=$&before
meas tran late find v(vin_source) at=$&after
meas tran source find v(vin_source) at=$&steady
let slope = (late - early) / 4e-11
if early < 0 or late < 0 or source < 0 or slope < 0.05e9
  let failed = 1
end
let lag_max = 0
let lag_min = 1
let held_max = 0
let held_min = 2
foreach node d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 f1 f2 f3 f4 f5 f6 f7
  let tracking = -1
  meas tran tracking find v($node) at=$&steady
  let held = -1
  meas tran held find v($node) at=$&fall
  if tracking < 0 or held < 0
    let failed = 1
  end
  let lag = (source - tracking) / slope
  let lag_ps = 1e12 * lag
  echo "rc_ps_$node = $&lag_ps"
  if lag > lag_max
    let lag_max = lag
  end
  if lag < lag_min
    let lag_min = lag
  end
  if held > held_max
    let held_max = held
  end
  if held < held_min
    let held_min = held
  end
end

* boosted gate, settled over the last 4 ns of each tracking phase
let boost = v(xsampler.gate) - v(vin)
let boost_low = 10
let boost_high = 0
foreach edge 1 2 3
  let end_of_track = -1
  meas tran end_of_track when v(sw)=$&half fall=$edge
  if end_of_track < 0
    let failed = 1
  end
  let window_start = end_of_track - 4e-9
  let window_low = 10
  let window_high = 0
  meas tran window_low min boost from=$&window_start to=$&end_of_track
  meas tran window_high max boost from=$&window_start to=$&end_of_track
  if window_low > 5 or window_high < 0.5
    let failed = 1
  end
  if window_low < boost_low
    let boost_low = window_low
  end
  if window_high > boost_high
    let boost_high = window_high
  end
end

* largest voltage across any gate oxide or boost capacitor terminal pair
let stress = 0
foreach node d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 f1 f2 f3 f4 f5 f6 f7
  let candidate = vecmax(abs(v(xsampler.gate) - v($node)))
  if candidate > stress
    let stress = candidate
  end
end
let candidate = vecmax(abs(v(xsampler.gate) - v(vin)))
if candidate > stress
  let stress = candidate
end
let candidate = vecmax(abs(v(xsampler.boost_top) - v(xsampler.pull)))
if candidate > stress
  let stress = candidate
end
let candidate = vecmax(abs(v(xsampler.boost_top) - v(xsampler.boost_bottom)))
if candidate > stress
  let stress = candidate
end
let candidate = vecmax(abs(v(xsampler.gate) - v(vdd_sampler)))
if candidate > stress
  let stress = candidate
end
let candidate = vecmax(abs(v(xsampler.boost_top) - v(vdd_sampler)))
if candidate > stress
  let stress = candidate
end

* switches open: gate within 0.5 V of vin after the second fall of sw
let overdrive = v(xsampler.gate) - v(vin)
let open = -1
meas tran open when overdrive=0.5 fall=1 from=$&fall
if open < 0
  let failed = 1
end
let switch_open_ps = 1e12 * (open - fall)

* power over three whole frames
let charge = 1
meas tran charge integ i(Vsampler) from=$&first to=$&fourth
if charge > 0
  let failed = 1
end
let power_uw = -1e6 * charge * v(vdd_sampler)[0] / (fourth - first)

let rc_max_ps = 1e12 * lag_max
let rc_spread_ps = 1e12 * (lag_max - lag_min)
let spread_mv = 1000 * (held_max - held_min)
let gate_boost_min_v = boost_low
let gate_boost_max_v = boost_high
let gate_max_v = vecmax(v(xsampler.gate))
let oxide_max_v = stress
let boost_bottom_min_v = vecmin(v(xsampler.boost_bottom))
let power_both_uw = 2 * power_uw
echo "rc_max_ps = $&rc_max_ps"
echo "rc_spread_ps = $&rc_spread_ps"
echo "spread_mv = $&spread_mv"
echo "gate_boost_min_v = $&gate_boost_min_v"
echo "gate_boost_max_v = $&gate_boost_max_v"
echo "gate_max_v = $&gate_max_v"
echo "oxide_max_v = $&oxide_max_v"
echo "boost_bottom_min_v = $&boost_bottom_min_v"
echo "switch_open_ps = $&switch_open_ps"
echo "power_uw = $&power_uw"
echo "power_both_uw = $&power_both_uw"
if failed > 0
  echo "a measure failed"
  quit 1
end
.endc
.end
