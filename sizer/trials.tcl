# ----------------------------------------------------------------------------
# trials.tcl    Invariant trials at the table's edge finger widths
# ----------------------------------------------------------------------------

cell   trials
corner tt 27

# finger widths
# The least and widest tabulated fingers, and 1.4 um, which lies between
# two tabulated widths and is reached only through the logarithmic blend.
request FINGER_050  {device nmos  l 0.5   gmid 15  id 1.5e-6  vds 0.60  vsb 0     finger 0.5}
request FINGER_500  {device nmos  l 0.5   gmid 15  id 1.6e-5  vds 0.60  vsb 0     finger 5.0}
request FINGER_140  {device nmos  l 0.5   gmid 15  id 4.4e-6  vds 0.60  vsb 0     finger 1.4}

# narrow fingers
# The kit's least width, 0.2 um between the two narrowest tabulated widths
# at the shortest length, where ID/W bends most with width, and a pair at
# 0.5 uA a side that needs a finger under the least width and is drawn at it.
request FINGER_015  {device nmos  l 0.5   gmid 15  id 5.3e-7  vds 0.60  vsb 0     finger 0.15}
request FINGER_020  {device nmos  l 0.13  gmid 15  id 1.9e-6  vds 0.60  vsb 0     finger 0.2}
request NARROW_P    {device pmos  l 0.13  gmid 15  id 9.4e-7  vds 0.60  vsb 0     finger 0.2}
request NARROW_PAIR {device nmos  l 0.5   gmid 15  id 5.0e-7  vds 0.50  vsb 0.3}

# PMOS at the pre-comparator pair's source-bulk voltage
request PAIR_VSB    {device pmos  l 1.0   gmid 18  id 4.0e-7  vds 0.40  vsb 0.45  finger 1.4}

# VDS under the first grid point above 0
request LOW_VDS     {device nmos  l 0.75  gmid 15  id 2.5e-7  vds 0.005  vsb 0}
