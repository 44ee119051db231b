* ----------------------------------------------------------------------------
* template_chain_two_lines.spice    Two chains between the same nets
* ----------------------------------------------------------------------------

.subckt chain IN OUT VSS
XM1   IN@OUT  IN@OUT   OUT@IN VSS    {{M1}}
XM2   IN@OUT  IN@OUT   OUT@IN VSS    {{M2}}
.ends chain
