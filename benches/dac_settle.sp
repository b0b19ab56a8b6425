foreflash-sar dac_settle: DAC top-plate settling with drivers and reference
* ==============================================================================
* dac_settle.sp    DAC settling to 0.1 LSB after each driver step
* ==============================================================================
* signoff supplies the models, temperature, vdd, vref and the cells (the
* extracted array in place of design/cdac.sp).
.option num_threads=1

* Two arrays share the reference. The first converts a sampled input of
* +10 mV: the flash sets groups 0 to 3 high and 4 to 6 low at 1 ns, and the
* SAR tests codes 36, 34 and 33 at 1, 6 and 11 ns. The second holds code 28
* with group 0 still floating at the sampled 0.6 V, and sets group 0 high
* at 17 ns, a lone group of eight moving on both sides. Both arrays start
* from their sampled state through .ic, and each top plate carries an
* estimated 15 fF of comparator input.

* ------------------------------------------------------- supplies and reference
Vsupply      vdd          0          {vdd}
Vreference   vref_source  0          {vref}
Rreference   vref_source  vref_wire  10
Lreference   vref_wire    vref       1n
xladder      vref t1 t2 t3 t4 t5 t6 t7 vcm_t 0 ref_ladder

* --------------------------------------- enables, 100 ps edges into kit buffers
Vset_high      set_high_source    0  pwl(0 0 1n 0 1.1n {vdd})
Vset_low       set_low_source     0  pwl(0 0 1n 0 1.1n {vdd})
Vtest_high7    test_high7_source  0  pwl(0 0 1n 0 1.1n {vdd} 6n {vdd} 6.1n 0)
Vtest_low7     test_low7_source   0  pwl(0 0 6n 0 6.1n {vdd})
Vtest_high8    test_high8_source  0  pwl(0 0 6n 0 6.1n {vdd} 11n {vdd} 11.1n 0)
Vtest_low8     test_low8_source   0  pwl(0 0 1n 0 1.1n {vdd} 6n {vdd} 6.1n 0 11n 0 11.1n {vdd})
Vtest_high9    test_high9_source  0  pwl(0 0 11n 0 11.1n {vdd})
Vtest_low9     test_low9_source   0  pwl(0 0 1n 0 1.1n {vdd} 11n {vdd} 11.1n 0)
Vlone_high     lone_high_source   0  pwl(0 0 17n 0 17.1n {vdd})
Vstatic        static_source      0  {vdd}

* ---------------------------------------------- first array: a whole conversion
xhi_a0         set_high_source 0 0 vdd vdd hi_a0 sky130_fd_sc_hd__buf_2
xhi_a1         set_high_source 0 0 vdd vdd hi_a1 sky130_fd_sc_hd__buf_2
xhi_a2         set_high_source 0 0 vdd vdd hi_a2 sky130_fd_sc_hd__buf_2
xhi_a3         set_high_source 0 0 vdd vdd hi_a3 sky130_fd_sc_hd__buf_2
xhi_a7         test_high7_source 0 0 vdd vdd hi_a7 sky130_fd_sc_hd__buf_2
xhi_a8         test_high8_source 0 0 vdd vdd hi_a8 sky130_fd_sc_hd__buf_2
xhi_a9         test_high9_source 0 0 vdd vdd hi_a9 sky130_fd_sc_hd__buf_2
xlo_a4         set_low_source 0 0 vdd vdd lo_a4 sky130_fd_sc_hd__buf_2
xlo_a5         set_low_source 0 0 vdd vdd lo_a5 sky130_fd_sc_hd__buf_2
xlo_a6         set_low_source 0 0 vdd vdd lo_a6 sky130_fd_sc_hd__buf_2
xlo_a7         test_low7_source 0 0 vdd vdd lo_a7 sky130_fd_sc_hd__buf_2
xlo_a8         test_low8_source 0 0 vdd vdd lo_a8 sky130_fd_sc_hd__buf_2
xlo_a9         test_low9_source 0 0 vdd vdd lo_a9 sky130_fd_sc_hd__buf_2
xdum_a         set_low_source 0 0 vdd vdd dum_a sky130_fd_sc_hd__buf_2
xdrive_a     hi_a0 hi_a1 hi_a2 hi_a3 0 0 0 hi_a7 hi_a8 hi_a9 0 0 0 0 lo_a4 lo_a5 lo_a6 lo_a7 lo_a8 lo_a9 dum_a
+ bp_a0 bp_a1 bp_a2 bp_a3 bp_a4 bp_a5 bp_a6 bp_a7 bp_a8 bp_a9 bp_a10 bn_a0 bn_a1 bn_a2 bn_a3 bn_a4 bn_a5 bn_a6 bn_a7 bn_a8 bn_a9 bn_a10 vref vdd 0 cdac_drive
xdac_a       top_pa top_na bp_a0 bp_a1 bp_a2 bp_a3 bp_a4 bp_a5 bp_a6 bp_a7 bp_a8 bp_a9 bp_a10
+ bn_a0 bn_a1 bn_a2 bn_a3 bn_a4 bn_a5 bn_a6 bn_a7 bn_a8 bn_a9 bn_a10 0 cdac
Cinput_pa    top_pa       0          15f
Cinput_na    top_na       0          15f

* ------------------------------------------ second array: a lone group of eight
xhi_b0         lone_high_source 0 0 vdd vdd hi_b0 sky130_fd_sc_hd__buf_2
xhi_b1         static_source 0 0 vdd vdd hi_b1 sky130_fd_sc_hd__buf_2
xhi_b2         static_source 0 0 vdd vdd hi_b2 sky130_fd_sc_hd__buf_2
xhi_b3         static_source 0 0 vdd vdd hi_b3 sky130_fd_sc_hd__buf_2
xhi_b7         static_source 0 0 vdd vdd hi_b7 sky130_fd_sc_hd__buf_2
xlo_b4         static_source 0 0 vdd vdd lo_b4 sky130_fd_sc_hd__buf_2
xlo_b5         static_source 0 0 vdd vdd lo_b5 sky130_fd_sc_hd__buf_2
xlo_b6         static_source 0 0 vdd vdd lo_b6 sky130_fd_sc_hd__buf_2
xlo_b8         static_source 0 0 vdd vdd lo_b8 sky130_fd_sc_hd__buf_2
xlo_b9         static_source 0 0 vdd vdd lo_b9 sky130_fd_sc_hd__buf_2
xdum_b         static_source 0 0 vdd vdd dum_b sky130_fd_sc_hd__buf_2
xdrive_b     hi_b0 hi_b1 hi_b2 hi_b3 0 0 0 hi_b7 0 0 0 0 0 0 lo_b4 lo_b5 lo_b6 0 lo_b8 lo_b9 dum_b
+ bp_b0 bp_b1 bp_b2 bp_b3 bp_b4 bp_b5 bp_b6 bp_b7 bp_b8 bp_b9 bp_b10 bn_b0 bn_b1 bn_b2 bn_b3 bn_b4 bn_b5 bn_b6 bn_b7 bn_b8 bn_b9 bn_b10 vref vdd 0 cdac_drive
xdac_b       top_pb top_nb bp_b0 bp_b1 bp_b2 bp_b3 bp_b4 bp_b5 bp_b6 bp_b7 bp_b8 bp_b9 bp_b10
+ bn_b0 bn_b1 bn_b2 bn_b3 bn_b4 bn_b5 bn_b6 bn_b7 bn_b8 bn_b9 bn_b10 0 cdac
Cinput_pb    top_pb       0          15f
Cinput_nb    top_nb       0          15f

* ---------------------------------------------------------------- sampled state
* The first array sampled 0.605 V and 0.595 V; the second sampled 0.6 V on
* group 0, with the top plates reset to 0.6 V while its other groups were
* already driven.
.ic v(bp_a0)=0.605 v(bp_a1)=0.605 v(bp_a2)=0.605 v(bp_a3)=0.605 v(bp_a4)=0.605 v(bp_a5)=0.605 v(bp_a6)=0.605 v(bp_a7)=0.605 v(bp_a8)=0.605 v(bp_a9)=0.605 v(bp_a10)=0.605
.ic v(bn_a0)=0.595 v(bn_a1)=0.595 v(bn_a2)=0.595 v(bn_a3)=0.595 v(bn_a4)=0.595 v(bn_a5)=0.595 v(bn_a6)=0.595 v(bn_a7)=0.595 v(bn_a8)=0.595 v(bn_a9)=0.595 v(bn_a10)=0.595
.ic v(top_pa)=0.6 v(top_na)=0.6 v(top_pb)=0.6 v(top_nb)=0.6 v(bp_b0)=0.6 v(bn_b0)=0.6

.control
save v(vdd) v(top_pa) v(top_na) v(top_pb) v(top_nb) v(vref) i(Vreference) v(hi_a0) v(lo_a7)
+ v(hi_a9) v(hi_b0) v(bp_a4) v(bn_a4) v(bp_a10) v(bn_a10) v(bp_b0) v(bn_b0)
+ v(xdrive_a.pgate_p7) v(xdrive_a.ngate_p7) v(xdrive_a.pgate_n7) v(xdrive_a.ngate_n7)
+ v(xdrive_a.pgate_p8) v(xdrive_a.ngate_p8) v(xdrive_a.pgate_n8) v(xdrive_a.ngate_n8)
+ v(xdrive_a.pgate_p9) v(xdrive_a.ngate_p9) v(xdrive_a.pgate_n9) v(xdrive_a.ngate_n9)
tran 10p 22n
let failed = 0
let half = v(vdd)[0] / 2
let difference_a = v(top_pa) - v(top_na)
let difference_b = v(top_pb) - v(top_nb)

* driver input edges at half supply
let edge_c2 = -1
let edge_c3 = -1
let edge_c4 = -1
let edge_group = -1
meas tran edge_c2 when v(hi_a0)=$&half rise=1
meas tran edge_c3 when v(lo_a7)=$&half rise=1
meas tran edge_c4 when v(hi_a9)=$&half rise=1
meas tran edge_group when v(hi_b0)=$&half rise=1
if edge_c2 < 0 or edge_c3 < 0 or edge_c4 < 0 or edge_group < 0
  let failed = 1
end

* attenuation of the top plates, from the lone group: 150 mV at the input
let start = edge_group - 5e-11
let settled = edge_group + 4.4e-9
let before = 10
let after = 10
meas tran before find difference_b at=$&start
meas tran after find difference_b at=$&settled
let attenuation = (after - before) / 0.150
if before > 5 or after > 5 or attenuation < 0.8 or attenuation > 1
  let failed = 1
end
let threshold = 0.00375 * attenuation

* settling: last time the top-plate difference leaves 0.1 LSB of its final
* value, within 4.4 ns of the edge
let settle_worst = 0
let trace_c2 = difference_a
let trace_c3 = difference_a
let trace_c4 = difference_a
let trace_group = difference_b
foreach step c2 c3 c4 group
  let window_start = edge_$step
  let window_end = edge_$step + 4.4e-9
  let final = 10
  meas tran final find trace_$step at=$&window_end
  let error = abs(trace_$step - final)
  let leave = -1
  meas tran leave when error=$&threshold cross=last from=$&window_start to=$&window_end
  if final > 5 or leave < 0
    let failed = 1
  end
  let settle_$step = leave - window_start
  if settle_$step > settle_worst
    let settle_worst = settle_$step
  end
end

* break before make at every swap, on both sides: group 7 goes from vref
* to vss and group 8 the other way at c3, then group 8 goes back and group 9
* goes from vss to vref at c4. A PMOS switch is taken as on with its gate
* 0.4 V below vref and an NMOS switch with its gate 0.4 V above vss. The
* margin runs from the conducting switch turning off to the other turning
* on, and no pair may be on together anywhere in the run.
let pmos_on = -1
meas tran pmos_on find v(vref) at=5n
let pmos_on = pmos_on - 0.4
let margin_worst = 1
let overlap_worst = -10
foreach swap p7 n7 p8 n8 p9 n9
  let vref_on = pmos_on - v(xdrive_a.pgate_$swap)
  let vss_on = v(xdrive_a.ngate_$swap) - 0.4
  let both_on = (vref_on + vss_on - abs(vref_on - vss_on)) / 2
  let overlap = 10
  meas tran overlap max both_on from=0.5n to=22n
  if overlap > overlap_worst
    let overlap_worst = overlap
  end
end
* the first four swaps are at c3, the other four at c4
let count = 0
foreach swap p7 n7 p8 n8 p8 n8 p9 n9
  let start = 5e-9
  if count > 3
    let start = 10e-9
  end
  let count = count + 1
  let finish = start + 5e-9
  let vref_on = pmos_on - v(xdrive_a.pgate_$swap)
  let vss_on = v(xdrive_a.ngate_$swap) - 0.4
  let was_vref = 10
  let vref_edge = -1
  let vss_edge = -1
  meas tran was_vref find vref_on at=$&start
  meas tran vref_edge when vref_on=0 cross=1 from=$&start to=$&finish
  meas tran vss_edge when vss_on=0 cross=1 from=$&start to=$&finish
  if vref_edge < 0 or vss_edge < 0 or was_vref > 5
    let failed = 1
  end
  let margin = vref_edge - vss_edge
  if was_vref > 0
    let margin = vss_edge - vref_edge
  end
  if margin < margin_worst
    let margin_worst = margin
  end
end
if margin_worst < 0 or overlap_worst >= 0
  let failed = 1
end

* three-state: the first array floats until 1 ns with dum low, and group 0
* of the second holds its sampled charge until 17 ns while its neighbours
* are driven
let float_drift = 0
foreach plate bp_a4 bn_a4 bp_a10 bn_a10
  let start_value = 10
  let drift = 10
  meas tran start_value find v($plate) at=0.1n
  meas tran drift pp v($plate) from=0.1n to=0.95n
  if start_value > 5 or drift > 5
    let failed = 1
  end
  if drift > float_drift
    let float_drift = drift
  end
end
let held_p = v(bp_b0) - v(top_pb)
let held_n = v(bn_b0) - v(top_nb)
foreach side p n
  let start_value = 10
  let end_value = 10
  meas tran start_value find held_$side at=0.1n
  meas tran end_value find held_$side at=16.9n
  if start_value > 5 or end_value > 5
    let failed = 1
  end
  let drift = abs(end_value - start_value)
  if drift > float_drift
    let float_drift = drift
  end
end
if float_drift > 1e-3
  let failed = 1
end

* reference droop and the charge one conversion draws beyond the ladder
let quiet = -1
meas tran quiet find v(vref) at=0.9n
let lowest = 10
meas tran lowest min v(vref) from=0.9n to=16n
let ladder = 1
meas tran ladder find i(Vreference) at=0.9n
let drawn = 1
meas tran drawn integ i(Vreference) from=0.9n to=16n
if quiet < 0 or lowest > 5 or ladder > 0.5 or drawn > 0.5
  let failed = 1
end

let settle_c2_ps = 1e12 * settle_c2
let settle_c3_ps = 1e12 * settle_c3
let settle_c4_ps = 1e12 * settle_c4
let settle_group_ps = 1e12 * settle_group
let settle_worst_ps = 1e12 * settle_worst
let break_before_make_ps = 1e12 * margin_worst
let overlap_mv = 1000 * overlap_worst
let float_drift_mv = 1000 * float_drift
let vref_droop_mv = 1000 * (quiet - lowest)
let vref_charge_pc = -1e12 * (drawn - ladder * 15.1e-9)
rusage time
echo "settle_c2_ps = $&settle_c2_ps"
echo "settle_c3_ps = $&settle_c3_ps"
echo "settle_c4_ps = $&settle_c4_ps"
echo "settle_group_ps = $&settle_group_ps"
echo "settle_worst_ps = $&settle_worst_ps"
echo "attenuation = $&attenuation"
echo "break_before_make_ps = $&break_before_make_ps"
echo "overlap_mv = $&overlap_mv"
echo "float_drift_mv = $&float_drift_mv"
echo "vref_droop_mv = $&vref_droop_mv"
echo "vref_charge_pc = $&vref_charge_pc"
if failed > 0
  echo "a measure failed"
  quit 1
end
.endc
.end
