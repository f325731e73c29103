Model records
=============

Written by ``make model-records`` (``python3 -m elkora.model records``), which runs the model bench
through ``signoff sim signoff/elkora.toml model`` at the corners tt, slow and fast and over 20 fixed-seed
mismatch samples at tt, and evaluates the fitted model of each run. The core is the extracted
netlist, the bias generator and buffer are schematics. Every figure here is the model's, fitted to
that run's own operating points, except the buffer's offset, loop and slew, which are the
operating point, loop gain and enable transient of the buffer in that run. The model's output for
every code over 0 to 70 C is in ``model_curves.csv`` beside this file, and its parameters in
``model_parameters.json``.

Corners
-------

TC is the box method over 0 to 70 C at the corner's supply, in ppm/C. LS is over 1.5 to 3.3 V at
27 C. Settle is the model's time from the buffer's enable to within 1 mV of a step to the output
at code 16, from its loop and slew, without the enable's own turn-on. Noise is the .noise density
of the core and the buffer, integrated over 0.1 to 10 Hz.

======  =====  =================  ==========  =========  =======  ==============  ========  ===========  =========  ========  ===========  ==========
corner  n      VREF code 16 (mV)  TC code 16  best code  TC best  VREF best (mV)  LS (%/V)  offset (mV)  UGF (kHz)  PM (deg)  settle (us)  noise (uV)
======  =====  =================  ==========  =========  =======  ==============  ========  ===========  =========  ========  ===========  ==========
tt      1.644  193.7              80.6        8          24.6     199.6           0.039     0.08         86         85.2      9.92         52.1      
slow    1.690  171.9              148.0       30         89.1     163.4           0.032     0.07         71         85.7      11.65        65.1      
fast    1.580  214.5              104.6       6          5.5      221.9           0.125     0.10         109        84.9      8.20         54.5      
======  =====  =================  ==========  =========  =======  ==============  ========  ===========  =========  ========  ===========  ==========

Mismatch at tt
--------------

===========================  ======  =====  ======  ======
figure                       mean    sigma  min     max   
===========================  ======  =====  ======  ======
VREF at code 16, 27 C (mV)   193.76  0.69   192.60  194.97
TC at code 16 (ppm/C)        79.6    6.9    68.5    92.0  
TC at the best code (ppm/C)  25.5    1.8    23.1    28.7  
best code                    8.4     0.6    7.0     9.0   
buffer offset (mV)           2.47    4.24   -7.39   10.52 
===========================  ======  =====  ======  ======

Trim yield: 100 % of the 20 samples meet 150 ppm/C at their own best
code (100 % meet 50 ppm/C).
