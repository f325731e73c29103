buffer_wake: bias generator and buffer woken through their level shifters, with a wake dropped mid-slew
.include ../spice/elkora_bias.sp
.include ../spice/elkora_buffer.sp
.include ../spice/elkora_levelshift.sp
.param vdd=1.8 vdd_logic=1.2 cload=5p

Vsup vdda 0 {vdd}
Vlogic vddd 0 {vdd_logic}

* enables as the sequencer gives them, en_buf two cycles after en_bias, through 1 kohm; the
* second wake is dropped 2.25 us after en_buf, and the third rises 5 us later
Vbias bias_src 0 pwl(0 0 2u 0 2.005u {vdd_logic} 30u {vdd_logic} 30.005u 0
+ 32u 0 32.005u {vdd_logic} 36.25u {vdd_logic} 36.255u 0 41.25u 0 41.255u {vdd_logic})
Rbias bias_src en_bias_d 1k
Vbuf buf_src 0 pwl(0 0 4u 0 4.005u {vdd_logic} 30u {vdd_logic} 30.005u 0
+ 34u 0 34.005u {vdd_logic} 36.25u {vdd_logic} 36.255u 0 43.25u 0 43.255u {vdd_logic})
Rbuf buf_src en_buf_d 1k

Xshift_bias vddd vdda 0 en_bias_d en_bias en_bias_b elkora_levelshift
Xshift_buf vddd vdda 0 en_buf_d en_buf en_buf_b elkora_levelshift
Xbias vdda 0 en_bias en_bias_b nbias elkora_bias
Xbuf vdda 0 en_bias en_bias_b en_buf en_buf_b nbias vref vout elkora_buffer
Cload vout 0 {cload}

* core output: 2.5 pF on a gigaohm node
Vcore core 0 0.2
Rcore core vref 1g
Cvref vref 0 2.5p

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set numdgt=15
save v(vout) v(en_bias_d)
tran 10n 60u 0 10n
wrdata buffer_wake.dat v(vout) v(en_bias_d)
.endc
.end
