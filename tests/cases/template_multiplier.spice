* ----------------------------------------------------------------------------
* template_multiplier.spice    A multiplier after a placeholder
* ----------------------------------------------------------------------------

.subckt multiplier IN OUT VSS
XM1   MID     IN       VSS    VSS    {{M1}} m=2
XM2   OUT     IN       MID    VSS    {{M2}}
.ends multiplier
