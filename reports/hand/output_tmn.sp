* TMN: LTP=3.866e-09 H k=0.85 n=1.11 (LTS=4.764e-09 H) f0=3.303e+09 Hz
* RTP=8.098 CTP=1.547e-13 RTS=9.977 CTS=1.905e-13 Cx_src=3.837e-13 Cx_load=2.049e-13 Lx_load=0
.subckt tmn_out pp pn sp sn ct
RP1 pp a1 4.04884
RP2 b1 pn 4.04884
LPA a1 ct 9.6659e-10
LPB ct b1 9.6659e-10
KPP LPA LPB 1
KPA LPA LS 0.85
KPB LPB LS 0.85
RS1 sp a2 4.98855
LS a2 b2 4.76371e-09
RS2 b2 sn 4.98855
CTP pp pn 1.54654e-13
CTS sp sn 1.90549e-13
CXS pp pn 3.83736e-13
CXL sp sn 2.04936e-13
.ends tmn_out
