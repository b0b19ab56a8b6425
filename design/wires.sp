* ==============================================================================
* wires.sp    Wire loads between blocks, written by wires.py
* ==============================================================================
* 0.2 fF/um and at least 10 fF a net, typical sheet resistance.
* Edit design/wires.py and rerun it rather than this file.

.subckt wire_phi_se phi_se f1 f2 f3 f4 f5 f6 f7 s vss
* phi_se: met3, 2 um, 242 um
Rw1   phi_se         trunk          0.8695
Cw1a phi_se         vss 3.7f
Cw1b trunk          vss 3.7f
Rw2   trunk          f6             0.235
Cw2a trunk          vss 1f
Cw2b f6             vss 1f
Rw3   f6             f5             0.705
Cw3a f6             vss 3f
Cw3b f5             vss 3f
Rw4   f5             f4             0.705
Cw4a f5             vss 3f
Cw4b f4             vss 3f
Rw5   f4             f3             0.705
Cw5a f4             vss 3f
Cw5b f3             vss 3f
Rw6   f3             f2             0.705
Cw6a f3             vss 3f
Cw6b f2             vss 3f
Rw7   f2             f1             0.705
Cw7a f2             vss 3f
Cw7b f1             vss 3f
Rw8   trunk          f7             0.47
Cw8a trunk          vss 2f
Cw8b f7             vss 2f
Rw9   phi_se         s              0.5875
Cw9a phi_se         vss 2.5f
Cw9b s              vss 2.5f
.ends wire_phi_se

.subckt wire_vcm vcm_t f1 f2 f3 f4 f5 f6 f7 s vss
* vcm_t: met3, 3 um, 310 um
Rw1   vcm_t          trunk          0.2037
Cw1a vcm_t          vss 1.3f
Cw1b trunk          vss 1.3f
Rw2   trunk          f4             0.07833
Cw2a trunk          vss 0.5f
Cw2b f4             vss 0.5f
Rw3   f4             f3             0.47
Cw3a f4             vss 3f
Cw3b f3             vss 3f
Rw4   f3             f2             0.47
Cw4a f3             vss 3f
Cw4b f2             vss 3f
Rw5   f2             f1             0.47
Cw5a f2             vss 3f
Cw5b f1             vss 3f
Rw6   trunk          f5             0.47
Cw6a trunk          vss 3f
Cw6b f5             vss 3f
Rw7   f5             f6             0.47
Cw7a f5             vss 3f
Cw7b f6             vss 3f
Rw8   f6             f7             0.47
Cw8a f6             vss 3f
Cw8b f7             vss 3f
Rw9   f7             w_f7_s_1       0.5849
Cw9a f7             vss 3.733f
Cw9b w_f7_s_1       vss 3.733f
Rw10  w_f7_s_1       w_f7_s_2       0.5849
Cw10a w_f7_s_1       vss 3.733f
Cw10b w_f7_s_2       vss 3.733f
Rw11  w_f7_s_2       s              0.5849
Cw11a w_f7_s_2       vss 3.733f
Cw11b s              vss 3.733f
.ends wire_vcm

.subckt wire_samp samp p n vss
* samp: met2, 0.28 um, 85 um
Rw1   samp           n              13.39
Cw1a samp           vss 3f
Cw1b n              vss 3f
Rw2   n              w_n_p_1        12.28
Cw2a n              vss 2.75f
Cw2b w_n_p_1        vss 2.75f
Rw3   w_n_p_1        p              12.28
Cw3a w_n_p_1        vss 2.75f
Cw3b p              vss 2.75f
.ends wire_samp

.subckt wire_tapc tapc f1 f2 f3 f4 f5 f6 f7 vss
* tapc: met2, 0.28 um, 217 um
Rw1   tapc           trunk          16.52
Cw1a tapc           vss 3.7f
Cw1b trunk          vss 3.7f
Rw2   trunk          f6             4.464
Cw2a trunk          vss 1f
Cw2b f6             vss 1f
Rw3   f6             f5             13.39
Cw3a f6             vss 3f
Cw3b f5             vss 3f
Rw4   f5             f4             13.39
Cw4a f5             vss 3f
Cw4b f4             vss 3f
Rw5   f4             f3             13.39
Cw5a f4             vss 3f
Cw5b f3             vss 3f
Rw6   f3             f2             13.39
Cw6a f3             vss 3f
Cw6b f2             vss 3f
Rw7   f2             f1             13.39
Cw7a f2             vss 3f
Cw7b f1             vss 3f
Rw8   trunk          f7             8.929
Cw8a trunk          vss 2f
Cw8b f7             vss 2f
.ends wire_tapc

.subckt wire_fire_f fire_f f1 f2 f3 f4 f5 f6 f7 vss
* fire_f: met2, 0.28 um, 217 um
Rw1   fire_f         trunk          16.52
Cw1a fire_f         vss 3.7f
Cw1b trunk          vss 3.7f
Rw2   trunk          f6             4.464
Cw2a trunk          vss 1f
Cw2b f6             vss 1f
Rw3   f6             f5             13.39
Cw3a f6             vss 3f
Cw3b f5             vss 3f
Rw4   f5             f4             13.39
Cw4a f5             vss 3f
Cw4b f4             vss 3f
Rw5   f4             f3             13.39
Cw5a f4             vss 3f
Cw5b f3             vss 3f
Rw6   f3             f2             13.39
Cw6a f3             vss 3f
Cw6b f2             vss 3f
Rw7   f2             f1             13.39
Cw7a f2             vss 3f
Cw7b f1             vss 3f
Rw8   trunk          f7             8.929
Cw8a trunk          vss 2f
Cw8b f7             vss 2f
.ends wire_fire_f

.subckt wire_fire_s fire_s s vss
* fire_s: met2, 0.28 um, 30 um
Rw1   fire_s         s              13.39
Cw1a fire_s         vss 5f
Cw1b s              vss 5f
.ends wire_fire_s

.subckt wire_vref vref dac vss
* vref (DAC): met4, 4 um, 230 um
Rw1   vref           w_vref_dac_1   0.4504
Cw1a vref           vss 3.833f
Cw1b w_vref_dac_1   vss 3.833f
Rw2   w_vref_dac_1   w_vref_dac_2   0.4504
Cw2a w_vref_dac_1   vss 3.833f
Cw2b w_vref_dac_2   vss 3.833f
Rw3   w_vref_dac_2   w_vref_dac_3   0.4504
Cw3a w_vref_dac_2   vss 3.833f
Cw3b w_vref_dac_3   vss 3.833f
Rw4   w_vref_dac_3   w_vref_dac_4   0.4504
Cw4a w_vref_dac_3   vss 3.833f
Cw4b w_vref_dac_4   vss 3.833f
Rw5   w_vref_dac_4   w_vref_dac_5   0.4504
Cw5a w_vref_dac_4   vss 3.833f
Cw5b w_vref_dac_5   vss 3.833f
Rw6   w_vref_dac_5   dac            0.4504
Cw6a w_vref_dac_5   vss 3.833f
Cw6b dac            vss 3.833f
.ends wire_vref

.subckt wire_top ap an sp sn vss
* top_p: met5, 1.6 um, 15 um
Ra1   ap             sp             0.2719
Ca1a ap             vss 5f
Ca1b sp             vss 5f
* top_n: met5, 1.6 um, 15 um
Rb1   an             sn             0.2719
Cb1a an             vss 5f
Cb1b sn             vss 5f
.ends wire_top

.subckt wire_plates s1 s2 s3 s4 s5 s6 s7 b1 b2 b3 b4 b5 b6 b7 vss
* plate 1: met3, 0.5 um, 15 um
Ra1   s1             b1             1.41
Ca1a s1             vss 5f
Ca1b b1             vss 5f
* plate 2: met3, 0.5 um, 15 um
Rb1   s2             b2             1.41
Cb1a s2             vss 5f
Cb1b b2             vss 5f
* plate 3: met3, 0.5 um, 15 um
Rc1   s3             b3             1.41
Cc1a s3             vss 5f
Cc1b b3             vss 5f
* plate 4: met3, 0.5 um, 15 um
Rd1   s4             b4             1.41
Cd1a s4             vss 5f
Cd1b b4             vss 5f
* plate 5: met3, 0.5 um, 15 um
Re1   s5             b5             1.41
Ce1a s5             vss 5f
Ce1b b5             vss 5f
* plate 6: met3, 0.5 um, 15 um
Rf1   s6             b6             1.41
Cf1a s6             vss 5f
Cf1b b6             vss 5f
* plate 7: met3, 0.5 um, 15 um
Rg1   s7             b7             1.41
Cg1a s7             vss 5f
Cg1b b7             vss 5f
.ends wire_plates

.subckt wire_decisions q1 q2 q3 q4 q5 q6 q7 qs b1 b2 b3 b4 b5 b6 b7 bs vss
* cf1: met1, 0.14 um, 210 um
Ra1   q1             a_q1_b1_1      31.25
Ca1a q1             vss 3.5f
Ca1b a_q1_b1_1      vss 3.5f
Ra2   a_q1_b1_1      a_q1_b1_2      31.25
Ca2a a_q1_b1_1      vss 3.5f
Ca2b a_q1_b1_2      vss 3.5f
Ra3   a_q1_b1_2      a_q1_b1_3      31.25
Ca3a a_q1_b1_2      vss 3.5f
Ca3b a_q1_b1_3      vss 3.5f
Ra4   a_q1_b1_3      a_q1_b1_4      31.25
Ca4a a_q1_b1_3      vss 3.5f
Ca4b a_q1_b1_4      vss 3.5f
Ra5   a_q1_b1_4      a_q1_b1_5      31.25
Ca5a a_q1_b1_4      vss 3.5f
Ca5b a_q1_b1_5      vss 3.5f
Ra6   a_q1_b1_5      b1             31.25
Ca6a a_q1_b1_5      vss 3.5f
Ca6b b1             vss 3.5f
* cf2: met1, 0.14 um, 180 um
Rb1   q2             b_q2_b2_1      32.14
Cb1a q2             vss 3.6f
Cb1b b_q2_b2_1      vss 3.6f
Rb2   b_q2_b2_1      b_q2_b2_2      32.14
Cb2a b_q2_b2_1      vss 3.6f
Cb2b b_q2_b2_2      vss 3.6f
Rb3   b_q2_b2_2      b_q2_b2_3      32.14
Cb3a b_q2_b2_2      vss 3.6f
Cb3b b_q2_b2_3      vss 3.6f
Rb4   b_q2_b2_3      b_q2_b2_4      32.14
Cb4a b_q2_b2_3      vss 3.6f
Cb4b b_q2_b2_4      vss 3.6f
Rb5   b_q2_b2_4      b2             32.14
Cb5a b_q2_b2_4      vss 3.6f
Cb5b b2             vss 3.6f
* cf3: met1, 0.14 um, 150 um
Rc1   q3             c_q3_b3_1      33.48
Cc1a q3             vss 3.75f
Cc1b c_q3_b3_1      vss 3.75f
Rc2   c_q3_b3_1      c_q3_b3_2      33.48
Cc2a c_q3_b3_1      vss 3.75f
Cc2b c_q3_b3_2      vss 3.75f
Rc3   c_q3_b3_2      c_q3_b3_3      33.48
Cc3a c_q3_b3_2      vss 3.75f
Cc3b c_q3_b3_3      vss 3.75f
Rc4   c_q3_b3_3      b3             33.48
Cc4a c_q3_b3_3      vss 3.75f
Cc4b b3             vss 3.75f
* cf4: met1, 0.14 um, 120 um
Rd1   q4             d_q4_b4_1      35.71
Cd1a q4             vss 4f
Cd1b d_q4_b4_1      vss 4f
Rd2   d_q4_b4_1      d_q4_b4_2      35.71
Cd2a d_q4_b4_1      vss 4f
Cd2b d_q4_b4_2      vss 4f
Rd3   d_q4_b4_2      b4             35.71
Cd3a d_q4_b4_2      vss 4f
Cd3b b4             vss 4f
* cf5: met1, 0.14 um, 90 um
Re1   q5             e_q5_b5_1      26.79
Ce1a q5             vss 3f
Ce1b e_q5_b5_1      vss 3f
Re2   e_q5_b5_1      e_q5_b5_2      26.79
Ce2a e_q5_b5_1      vss 3f
Ce2b e_q5_b5_2      vss 3f
Re3   e_q5_b5_2      b5             26.79
Ce3a e_q5_b5_2      vss 3f
Ce3b b5             vss 3f
* cf6: met1, 0.14 um, 60 um
Rf1   q6             f_q6_b6_1      26.79
Cf1a q6             vss 3f
Cf1b f_q6_b6_1      vss 3f
Rf2   f_q6_b6_1      b6             26.79
Cf2a f_q6_b6_1      vss 3f
Cf2b b6             vss 3f
* cf7: met1, 0.14 um, 30 um
Rg1   q7             b7             26.79
Cg1a q7             vss 5f
Cg1b b7             vss 5f
* cs: met1, 0.14 um, 65 um
Rh1   qs             h_qs_bs_1      29.02
Ch1a qs             vss 3.25f
Ch1b h_qs_bs_1      vss 3.25f
Rh2   h_qs_bs_1      bs             29.02
Ch2a h_qs_bs_1      vss 3.25f
Ch2b bs             vss 3.25f
.ends wire_decisions

.subckt wire_tap1 t1 p n vss
* t1: met2, 1 um, 200 um
Rw1   t1             p              1.25
Cw1a t1             vss 1f
Cw1b p              vss 1f
Rw2   t1             w_t1_n_1       4.75
Cw2a t1             vss 3.8f
Cw2b w_t1_n_1       vss 3.8f
Rw3   w_t1_n_1       w_t1_n_2       4.75
Cw3a w_t1_n_1       vss 3.8f
Cw3b w_t1_n_2       vss 3.8f
Rw4   w_t1_n_2       w_t1_n_3       4.75
Cw4a w_t1_n_2       vss 3.8f
Cw4b w_t1_n_3       vss 3.8f
Rw5   w_t1_n_3       w_t1_n_4       4.75
Cw5a w_t1_n_3       vss 3.8f
Cw5b w_t1_n_4       vss 3.8f
Rw6   w_t1_n_4       n              4.75
Cw6a w_t1_n_4       vss 3.8f
Cw6b n              vss 3.8f
.ends wire_tap1

.subckt wire_tap2 t2 p n vss
* t2: met2, 1 um, 140 um
Rw1   t2             p              1.25
Cw1a t2             vss 1f
Cw1b p              vss 1f
Rw2   t2             w_t2_n_1       4.062
Cw2a t2             vss 3.25f
Cw2b w_t2_n_1       vss 3.25f
Rw3   w_t2_n_1       w_t2_n_2       4.062
Cw3a w_t2_n_1       vss 3.25f
Cw3b w_t2_n_2       vss 3.25f
Rw4   w_t2_n_2       w_t2_n_3       4.062
Cw4a w_t2_n_2       vss 3.25f
Cw4b w_t2_n_3       vss 3.25f
Rw5   w_t2_n_3       n              4.062
Cw5a w_t2_n_3       vss 3.25f
Cw5b n              vss 3.25f
.ends wire_tap2

.subckt wire_tap3 t3 p n vss
* t3: met2, 1 um, 80 um
Rw1   t3             p              1.25
Cw1a t3             vss 1f
Cw1b p              vss 1f
Rw2   t3             w_t3_n_1       4.375
Cw2a t3             vss 3.5f
Cw2b w_t3_n_1       vss 3.5f
Rw3   w_t3_n_1       n              4.375
Cw3a w_t3_n_1       vss 3.5f
Cw3b n              vss 3.5f
.ends wire_tap3

.subckt wire_tap4 t4 p n vss
* t4: met2, 1 um, 20 um
Rw1   t4             p              1.25
Cw1a t4             vss 2.5f
Cw1b p              vss 2.5f
Rw2   t4             n              1.25
Cw2a t4             vss 2.5f
Cw2b n              vss 2.5f
.ends wire_tap4

.subckt wire_tap5 t5 p n vss
* t5: met2, 1 um, 80 um
Rw1   t5             p              1.25
Cw1a t5             vss 1f
Cw1b p              vss 1f
Rw2   t5             w_t5_n_1       4.375
Cw2a t5             vss 3.5f
Cw2b w_t5_n_1       vss 3.5f
Rw3   w_t5_n_1       n              4.375
Cw3a w_t5_n_1       vss 3.5f
Cw3b n              vss 3.5f
.ends wire_tap5

.subckt wire_tap6 t6 p n vss
* t6: met2, 1 um, 140 um
Rw1   t6             p              1.25
Cw1a t6             vss 1f
Cw1b p              vss 1f
Rw2   t6             w_t6_n_1       4.062
Cw2a t6             vss 3.25f
Cw2b w_t6_n_1       vss 3.25f
Rw3   w_t6_n_1       w_t6_n_2       4.062
Cw3a w_t6_n_1       vss 3.25f
Cw3b w_t6_n_2       vss 3.25f
Rw4   w_t6_n_2       w_t6_n_3       4.062
Cw4a w_t6_n_2       vss 3.25f
Cw4b w_t6_n_3       vss 3.25f
Rw5   w_t6_n_3       n              4.062
Cw5a w_t6_n_3       vss 3.25f
Cw5b n              vss 3.25f
.ends wire_tap6

.subckt wire_tap7 t7 p n vss
* t7: met2, 1 um, 200 um
Rw1   t7             p              1.25
Cw1a t7             vss 1f
Cw1b p              vss 1f
Rw2   t7             w_t7_n_1       4.75
Cw2a t7             vss 3.8f
Cw2b w_t7_n_1       vss 3.8f
Rw3   w_t7_n_1       w_t7_n_2       4.75
Cw3a w_t7_n_1       vss 3.8f
Cw3b w_t7_n_2       vss 3.8f
Rw4   w_t7_n_2       w_t7_n_3       4.75
Cw4a w_t7_n_2       vss 3.8f
Cw4b w_t7_n_3       vss 3.8f
Rw5   w_t7_n_3       w_t7_n_4       4.75
Cw5a w_t7_n_3       vss 3.8f
Cw5b w_t7_n_4       vss 3.8f
Rw6   w_t7_n_4       n              4.75
Cw6a w_t7_n_4       vss 3.8f
Cw6b n              vss 3.8f
.ends wire_tap7
