* ----------------------------------------------------------------------------
* template_chain_bad.spice    A chain net with one end
* ----------------------------------------------------------------------------

.subckt chain IN OUT VSS
XM1   IN@IN   IN@IN    OUT    VSS    {{M1}}
XM2   OUT     IN       VSS    VSS    {{M2}}
.ends chain
