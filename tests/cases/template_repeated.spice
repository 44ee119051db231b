* ----------------------------------------------------------------------------
* template_repeated.spice    One instance placed twice
* ----------------------------------------------------------------------------

.subckt repeated IN OUT VSS
XM1   MID     IN       VSS    VSS    {{M1}}
XM2   OUT     IN       MID    VSS    {{M2}}
XM3   OUT     IN       VSS    VSS    {{M1}}
.ends repeated
