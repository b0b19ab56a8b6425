* ==============================================================================
* stimulus_frame.sp    Code centres 5, 26, 43, 60, written by benches/stimulus.py
* ==============================================================================
Vinput_p inp_source 0 pwl(
+ 0 0.103125 27.5n 0.103125 28.5n 0.496875 52.5n 0.496875 53.5n 0.815625 77.5n 0.815625
+ 78.5n 1.134375)
Vinput_n inn_source 0 pwl(
+ 0 1.096875 27.5n 1.096875 28.5n 0.703125 52.5n 0.703125 53.5n 0.384375 77.5n 0.384375
+ 78.5n 0.065625)
