* ----------------------------------------------------------------------------
* worked_ota.spice    Five-transistor OTA, size template
* ----------------------------------------------------------------------------

.subckt ota INP INN OUT VBN VDDA VSS

* input pair
XMA   MIRROR  INP     TAIL    VSS     {{MA}}
XMB   OUT     INN     TAIL    VSS     {{MB}}

* mirror load
XMC   MIRROR  MIRROR  VDDA    VDDA    {{MC}}
XMD   OUT     MIRROR  VDDA    VDDA    {{MD}}

* tail
XMT   TAIL    VBN     VSS     VSS     {{MT}}

.ends ota
