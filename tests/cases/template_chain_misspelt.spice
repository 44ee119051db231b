* ----------------------------------------------------------------------------
* template_chain_misspelt.spice    A chain whose far end is misspelt
* ----------------------------------------------------------------------------

.subckt chain IN OUT VSS
XM1   IN@OUT  IN@OUT   OUT@IM VSS    {{M1}}
XM2   OUT     IN       VSS    VSS    {{M2}}
.ends chain
