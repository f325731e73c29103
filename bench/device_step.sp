device_step: threshold step of the core's pair and of its output stack at vsg8 = 0 over temperature
.param vdd=1.8

* m8 sits about 0.45 V below its source in the core, so each source is a fixed 0.45 V above its load
Vpair spair 0 0.55
Vstack sstack 0 0.65

* chosen pair at the core's density: m8 against m5a, as in the core
XM8P vpair spair spair spair sg13_hv_pmos w=1400u l=1u ng=8000
XM5P 0 0 vpair vpair sg13_hv_pmos w=840u l=1u ng=84

* stacked pair: m5a over m5b with the trim at code 16
XM8S vstack sstack sstack sstack sg13_hv_pmos w=1400u l=1u ng=8000
XM5AS vlow vlow vstack vstack sg13_hv_pmos w=840u l=1u ng=84
XM5BS 0 0 vlow vlow sg13_hv_pmos w=1120u l=1u ng=112

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
dc temp 0 70 5
wrdata device_step v(vpair) v(vstack) v(vlow)
.endc
.end
