* ----------------------------------------------------------------------------
* template_chain_merged.spice    A net named like an inner net of a chain
* ----------------------------------------------------------------------------

.subckt chain IN OUT VSS
XM1   IN@OUT  IN@OUT   OUT@IN VSS    {{M1}}
XM2   OUT     IN       IN_OUT_1 VSS  {{M2}}
.ends chain
