* ==============================================================================
* stimulus_staircase.sp    Code centres, written by benches/stimulus.py
* ==============================================================================
Vinput_p inp_source 0 pwl(
+ 0 0.009375 27.5n 0.009375 28.5n 0.028125 52.5n 0.028125 53.5n 0.046875 77.5n 0.046875
+ 78.5n 0.065625 102.5n 0.065625 103.5n 0.084375 127.5n 0.084375 128.5n 0.103125 152.5n 0.103125
+ 153.5n 0.121875 177.5n 0.121875 178.5n 0.140625 202.5n 0.140625 203.5n 0.159375 227.5n 0.159375
+ 228.5n 0.178125 252.5n 0.178125 253.5n 0.196875 277.5n 0.196875 278.5n 0.215625 302.5n 0.215625
+ 303.5n 0.234375 327.5n 0.234375 328.5n 0.253125 352.5n 0.253125 353.5n 0.271875 377.5n 0.271875
+ 378.5n 0.290625 402.5n 0.290625 403.5n 0.309375 427.5n 0.309375 428.5n 0.328125 452.5n 0.328125
+ 453.5n 0.346875 477.5n 0.346875 478.5n 0.365625 502.5n 0.365625 503.5n 0.384375 527.5n 0.384375
+ 528.5n 0.403125 552.5n 0.403125 553.5n 0.421875 577.5n 0.421875 578.5n 0.440625 602.5n 0.440625
+ 603.5n 0.459375 627.5n 0.459375 628.5n 0.478125 652.5n 0.478125 653.5n 0.496875 677.5n 0.496875
+ 678.5n 0.515625 702.5n 0.515625 703.5n 0.534375 727.5n 0.534375 728.5n 0.553125 752.5n 0.553125
+ 753.5n 0.571875 777.5n 0.571875 778.5n 0.590625 802.5n 0.590625 803.5n 0.609375 827.5n 0.609375
+ 828.5n 0.628125 852.5n 0.628125 853.5n 0.646875 877.5n 0.646875 878.5n 0.665625 902.5n 0.665625
+ 903.5n 0.684375 927.5n 0.684375 928.5n 0.703125 952.5n 0.703125 953.5n 0.721875 977.5n 0.721875
+ 978.5n 0.740625 1002.5n 0.740625 1003.5n 0.759375 1027.5n 0.759375 1028.5n 0.778125 1052.5n 0.778125
+ 1053.5n 0.796875 1077.5n 0.796875 1078.5n 0.815625 1102.5n 0.815625 1103.5n 0.834375 1127.5n 0.834375
+ 1128.5n 0.853125 1152.5n 0.853125 1153.5n 0.871875 1177.5n 0.871875 1178.5n 0.890625 1202.5n 0.890625
+ 1203.5n 0.909375 1227.5n 0.909375 1228.5n 0.928125 1252.5n 0.928125 1253.5n 0.946875 1277.5n 0.946875
+ 1278.5n 0.965625 1302.5n 0.965625 1303.5n 0.984375 1327.5n 0.984375 1328.5n 1.003125 1352.5n 1.003125
+ 1353.5n 1.021875 1377.5n 1.021875 1378.5n 1.040625 1402.5n 1.040625 1403.5n 1.059375 1427.5n 1.059375
+ 1428.5n 1.078125 1452.5n 1.078125 1453.5n 1.096875 1477.5n 1.096875 1478.5n 1.115625 1502.5n 1.115625
+ 1503.5n 1.134375 1527.5n 1.134375 1528.5n 1.153125 1552.5n 1.153125 1553.5n 1.171875 1577.5n 1.171875
+ 1578.5n 1.190625)
Vinput_n inn_source 0 pwl(
+ 0 1.190625 27.5n 1.190625 28.5n 1.171875 52.5n 1.171875 53.5n 1.153125 77.5n 1.153125
+ 78.5n 1.134375 102.5n 1.134375 103.5n 1.115625 127.5n 1.115625 128.5n 1.096875 152.5n 1.096875
+ 153.5n 1.078125 177.5n 1.078125 178.5n 1.059375 202.5n 1.059375 203.5n 1.040625 227.5n 1.040625
+ 228.5n 1.021875 252.5n 1.021875 253.5n 1.003125 277.5n 1.003125 278.5n 0.984375 302.5n 0.984375
+ 303.5n 0.965625 327.5n 0.965625 328.5n 0.946875 352.5n 0.946875 353.5n 0.928125 377.5n 0.928125
+ 378.5n 0.909375 402.5n 0.909375 403.5n 0.890625 427.5n 0.890625 428.5n 0.871875 452.5n 0.871875
+ 453.5n 0.853125 477.5n 0.853125 478.5n 0.834375 502.5n 0.834375 503.5n 0.815625 527.5n 0.815625
+ 528.5n 0.796875 552.5n 0.796875 553.5n 0.778125 577.5n 0.778125 578.5n 0.759375 602.5n 0.759375
+ 603.5n 0.740625 627.5n 0.740625 628.5n 0.721875 652.5n 0.721875 653.5n 0.703125 677.5n 0.703125
+ 678.5n 0.684375 702.5n 0.684375 703.5n 0.665625 727.5n 0.665625 728.5n 0.646875 752.5n 0.646875
+ 753.5n 0.628125 777.5n 0.628125 778.5n 0.609375 802.5n 0.609375 803.5n 0.590625 827.5n 0.590625
+ 828.5n 0.571875 852.5n 0.571875 853.5n 0.553125 877.5n 0.553125 878.5n 0.534375 902.5n 0.534375
+ 903.5n 0.515625 927.5n 0.515625 928.5n 0.496875 952.5n 0.496875 953.5n 0.478125 977.5n 0.478125
+ 978.5n 0.459375 1002.5n 0.459375 1003.5n 0.440625 1027.5n 0.440625 1028.5n 0.421875 1052.5n 0.421875
+ 1053.5n 0.403125 1077.5n 0.403125 1078.5n 0.384375 1102.5n 0.384375 1103.5n 0.365625 1127.5n 0.365625
+ 1128.5n 0.346875 1152.5n 0.346875 1153.5n 0.328125 1177.5n 0.328125 1178.5n 0.309375 1202.5n 0.309375
+ 1203.5n 0.290625 1227.5n 0.290625 1228.5n 0.271875 1252.5n 0.271875 1253.5n 0.253125 1277.5n 0.253125
+ 1278.5n 0.234375 1302.5n 0.234375 1303.5n 0.215625 1327.5n 0.215625 1328.5n 0.196875 1352.5n 0.196875
+ 1353.5n 0.178125 1377.5n 0.178125 1378.5n 0.159375 1402.5n 0.159375 1403.5n 0.140625 1427.5n 0.140625
+ 1428.5n 0.121875 1452.5n 0.121875 1453.5n 0.103125 1477.5n 0.103125 1478.5n 0.084375 1502.5n 0.084375
+ 1503.5n 0.065625 1527.5n 0.065625 1528.5n 0.046875 1552.5n 0.046875 1553.5n 0.028125 1577.5n 0.028125
+ 1578.5n 0.009375)
