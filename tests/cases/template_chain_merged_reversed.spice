* ----------------------------------------------------------------------------
* template_chain_merged_reversed.spice    An inner net of a chain that starts at its far end
* ----------------------------------------------------------------------------

.subckt chain IN OUT VSS
XM1   OUT@IN  IN@OUT   IN@OUT VSS    {{M1}}
XM2   OUT     IN       OUT_IN_2 VSS  {{M2}}
.ends chain
