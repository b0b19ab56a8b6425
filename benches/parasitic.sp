foreflash-sar parasitic: DAC top-plate parasitic against the array
* ==============================================================================
* parasitic.sp    Top-plate parasitic by attenuation of a bottom-plate step
* ==============================================================================
* Every positive bottom plate steps by 100 mV together. The top plate moves
* by 100 mV x C_array / (C_array + C_parasitic), with the SAR comparator's
* input stage on it, reset released and its preamplifier on.
.option num_threads=1 klu

* ------------------------------------------------------------ supplies
Vsupply      vdd          0          {vdd}
Vreference   vref_source  0          {vref}
Rreference   vref_source  vref_wire  10
Lreference   vref_wire    vref       1n
xladder vref t1 t2 t3 t4 t5 t6 t7 vcm_t 0 ref_ladder

* ------------------------------------------------------------ controls through kit buffers
Vphi         phi_source   0          pwl(0 {vdd} 2n {vdd} 2.1n 0)
xphi phi_source 0 0 vdd vdd phi_se sky130_fd_sc_hd__buf_2
Vpreamp      preamp_source 0         {vdd}
xpreamp preamp_source 0 0 vdd vdd preamp_on sky130_fd_sc_hd__buf_2
Vfire        fire         0          0
Vtrim_low    trim_low     0          0
Vtrim_high   trim_high    0          {vdd}

* ------------------------------------------------------------ bottom-plate step, 50 ohm a group
Vstep        step_source  0          pwl(0 0 5n 0 5.1n 0.1)
Rstep_0      step_source  bp0        50
Rstep_1      step_source  bp1        50
Rstep_2      step_source  bp2        50
Rstep_3      step_source  bp3        50
Rstep_4      step_source  bp4        50
Rstep_5      step_source  bp5        50
Rstep_6      step_source  bp6        50
Rstep_7      step_source  bp7        50
Rstep_8      step_source  bp8        50
Rstep_9      step_source  bp9        50
Rstep_10     step_source  bp10       50
Rhold_0      0            bn0        50
Rhold_1      0            bn1        50
Rhold_2      0            bn2        50
Rhold_3      0            bn3        50
Rhold_4      0            bn4        50
Rhold_5      0            bn5        50
Rhold_6      0            bn6        50
Rhold_7      0            bn7        50
Rhold_8      0            bn8        50
Rhold_9      0            bn9        50
Rhold_10     0            bn10       50

* ------------------------------------------------------------ array and comparator
xdac top_p top_n bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 0 cdac
xsar top_p top_n vcm_t vref phi_se preamp_on fire trim_low trim_low trim_low trim_low trim_high q vdd 0 sar_comp

.control
tran 10p 15n
let before = -1
let after = -1
meas tran before find v(top_p) at=4.9n
meas tran after find v(top_p) at=14.5n
let ratio_pct = (0.1 / (after - before) - 1) * 100
let top_step_mv = 1000 * (after - before)
rusage time
echo "top_step_mv = $&top_step_mv"
echo "ratio_pct = $&ratio_pct"
.endc
.end
