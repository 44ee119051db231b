* ----------------------------------------------------------------------------
* template_pair.spice    Two sized devices
* ----------------------------------------------------------------------------

.subckt pair IN OUT VSS
XM1   MID     IN       VSS    VSS    {{M1}}
XM2   OUT     IN       MID    VSS    {{M2}}
.ends pair
