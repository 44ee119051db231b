* ----------------------------------------------------------------------------
* template_inner.spice    A placeholder with nodes after it
* ----------------------------------------------------------------------------

.subckt inner IN OUT VSS
XM1   MID     {{M1}}   IN     VSS    VSS
XM2   OUT     IN       MID    VSS    {{M2}}
.ends inner
