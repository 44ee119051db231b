* ----------------------------------------------------------------------------
* template_chain.spice    A counted device joined in series
* ----------------------------------------------------------------------------

.subckt chain IN OUT VSS
XM1   IN@OUT  IN@OUT   OUT@IN VSS    {{M1}}
XM2   OUT     IN       VSS    VSS    {{M2}}
.ends chain
