* settle.sp    Leakage loop settled at each leakage level

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

* Each level is held for 40 s, since CL settles through RL in seconds at
* ss, -20 C. The run is written every 0.5 s to an ASCII raw file, from
* which the runner takes the node voltages at the end of each level. The
* step is held at 5 ms, since with 10 ms the runs of two copies with more
* OTA gain stopped on too small a step 85 ms into the ramp to 10 nA.
.control
tran 0.5 160 0 0.005
linearize
set filetype=ascii
write settle.raw
.endc

.end
