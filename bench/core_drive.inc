* the core as the core benches drive it: trim pins held to a rail through 10 kohm, and its next
* stage, the buffer, powered down (each bench gives vdda and includes the core and the buffer)

Xcore vdda 0 vref tn4 tn3 tn2 tn1 tn0 elkora_core

* trim pins held to a rail through 10k; alter picks the rail
Rh4 vdda tn4 10k
Rl4 tn4 0 1e15
Rh3 vdda tn3 10k
Rl3 tn3 0 1e15
Rh2 vdda tn2 10k
Rl2 tn2 0 1e15
Rh1 vdda tn1 10k
Rl1 tn1 0 1e15
Rh0 vdda tn0 10k
Rl0 tn0 0 1e15

* next stage: the buffer, powered down
Xbuf vdda 0 0 vdda 0 vdda nbias vref vout elkora_buffer
Rnb vdda nbias 1e12
Cout vout 0 5p
