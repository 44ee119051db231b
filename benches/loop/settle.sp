* settle.sp    Leakage loop settled at each leakage level

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

* Each level is held for 40 s, since CL settles through RL in seconds at
* ss, -20 C. The run is written every 0.5 s to an ASCII raw file, from
* which the runner takes the node voltages at the end of each level. The
* step is held at 10 ms, since with 50 ms the run stopped at ss, -20 C on
* too small a step where the leakage steps to 10 nA.
.control
tran 0.5 160 0 0.01
linearize
set filetype=ascii
write settle.raw
.endc

.end
