* ----------------------------------------------------------------------------
* template_chain_one_side.spice    A chain written at one end only
* ----------------------------------------------------------------------------

.subckt chain IN OUT VSS
XM1   IN@OUT  G        S      VSS    {{M1}}
XM2   OUT     IN       VSS    VSS    {{M2}}
.ends chain
