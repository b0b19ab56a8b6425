* ==============================================================================
* stimulus_ripple.sp    Code-32 centre and phase-stepped supply ripple, written by benches/stimulus.py
* ==============================================================================
Vinput_p inp_source 0 0.609375
Vinput_n inn_source 0 0.590625
Vripple vdd vdd_main pwl(
+ 0 -0.025000 0.2n -0.025000 1.2n 0.025000 20.2n 0.025000 21.2n -0.025000 40.2n -0.025000
+ 41.2n 0.025000 60.2n 0.025000 61.2n -0.025000 80.2n -0.025000 81.2n 0.025000 100.2n 0.025000
+ 101.2n -0.025000 120.2n -0.025000 121.2n 0.025000 140.2n 0.025000 141.2n -0.025000 161.2n -0.025000
+ 162.2n 0.025000 181.2n 0.025000 182.2n -0.025000 201.2n -0.025000 202.2n 0.025000 221.2n 0.025000
+ 222.2n -0.025000 241.2n -0.025000 242.2n 0.025000 261.2n 0.025000 262.2n -0.025000 282.2n -0.025000
+ 283.2n 0.025000 302.2n 0.025000 303.2n -0.025000 322.2n -0.025000 323.2n 0.025000 342.2n 0.025000
+ 343.2n -0.025000 362.2n -0.025000 363.2n 0.025000 382.2n 0.025000 383.2n -0.025000 403.2n -0.025000
+ 404.2n 0.025000 423.2n 0.025000 424.2n -0.025000 443.2n -0.025000 444.2n 0.025000 463.2n 0.025000
+ 464.2n -0.025000 483.2n -0.025000 484.2n 0.025000 503.2n 0.025000 504.2n -0.025000 524.2n -0.025000
+ 525.2n 0.025000 544.2n 0.025000 545.2n -0.025000 564.2n -0.025000 565.2n 0.025000 584.2n 0.025000
+ 585.2n -0.025000 604.2n -0.025000 605.2n 0.025000 624.2n 0.025000 625.2n -0.025000 644.2n -0.025000
+ 645.2n 0.025000 664.2n 0.025000 665.2n -0.025000)
