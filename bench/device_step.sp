device_step: threshold pairs at vsg = 0 over temperature
.param vdd=1.8

Vsup vdda 0 {vdd}

* chosen pair: narrow short m8 finger against wide 2 um m5 finger
XM8W vw vdda vdda vdda sg13_hv_pmos w=180u l=0.45u ng=1200
XM5W 0 0 vw vw sg13_hv_pmos w=1000u l=2u ng=100

* channel length alone
XM8L vl vdda vdda vdda sg13_hv_pmos w=5u l=0.45u ng=5
XM5L 0 0 vl vl sg13_hv_pmos w=100u l=10u ng=100

* width alone
XM8N vn vdda vdda vdda sg13_hv_pmos w=150u l=2u ng=1000
XM5N 0 0 vn vn sg13_hv_pmos w=100u l=2u ng=10

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
dc temp 0 70 5
wrdata device_step v(vw) v(vl) v(vn)
.endc
.end
