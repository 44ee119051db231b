* ----------------------------------------------------------------------------
* template_multiplier_spaced.spice    A spaced upper-case multiplier after a placeholder
* ----------------------------------------------------------------------------

.subckt multiplier IN OUT VSS
XM1   MID     IN       VSS    VSS    {{M1}}
XM2   OUT     IN       MID    VSS    {{M2}}  M = 2
.ends multiplier
