* TMN: LTP=3.863e-09 H k=0.85 n=1.112 (LTS=4.778e-09 H) f0=3.302e+09 Hz
* RTP=8.09 CTP=1.545e-13 RTS=10.01 CTS=1.911e-13 Cx_src=3.869e-13 Cx_load=1.994e-13 Lx_load=0
.subckt tmn_out pp pn sp sn ct
RP1 pp a1 4.0452
RP2 b1 pn 4.0452
LPA a1 ct 9.6572e-10
LPB ct b1 9.6572e-10
KPP LPA LPB 1
KPA LPA LS 0.85
KPB LPB LS 0.85
RS1 sp a2 5.00367
LS a2 b2 4.77815e-09
RS2 b2 sn 5.00367
CTP pp pn 1.54515e-13
CTS sp sn 1.91126e-13
CXS pp pn 3.86931e-13
CXL sp sn 1.99414e-13
.ends tmn_out
