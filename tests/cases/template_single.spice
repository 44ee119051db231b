* ----------------------------------------------------------------------------
* template_single.spice    One sized device
* ----------------------------------------------------------------------------

.subckt single IN OUT VSS
XM1   OUT     IN       VSS    VSS    {{M1}}
.ends single
