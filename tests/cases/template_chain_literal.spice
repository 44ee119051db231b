* ----------------------------------------------------------------------------
* template_chain_literal.spice    A chain net on a line without a placeholder
* ----------------------------------------------------------------------------

.subckt chain IN OUT VSS
XM1   IN@OUT  IN@OUT   OUT@IN VSS    {{M1}}
XM2   OUT     IN       VSS    VSS    {{M2}}
R1    A@B     VSS      1k
.ends chain
