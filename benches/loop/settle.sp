* settle.sp    Leakage loop settled at each leakage level

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

* Each level is held for 40 s, since CL settles through RL in seconds at
* ss, -20 C. The run is written every 0.5 s to an ASCII raw file, from
* which the runner takes the node voltages at the end of each level.
.control
tran 0.5 160 0 0.05
linearize
set filetype=ascii
write settle.raw
.endc

.end
