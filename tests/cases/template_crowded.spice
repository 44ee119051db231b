* ----------------------------------------------------------------------------
* template_crowded.spice    Two placeholders on one line
* ----------------------------------------------------------------------------

.subckt crowded IN OUT VSS
XM1   MID     IN       VSS    VSS    {{M1}} {{M2}}
.ends crowded
