* ----------------------------------------------------------------------------
* template_chain_reversed.spice    A chain that starts at its far end
* ----------------------------------------------------------------------------

.subckt chain IN OUT VSS
XM1   OUT@IN  IN@OUT   IN@OUT VSS    {{M1}}
XM2   OUT     IN       VSS    VSS    {{M2}}
.ends chain
