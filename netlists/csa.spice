* ----------------------------------------------------------------------------
* csa.spice    Charge-sensitive amplifier, size template
* ----------------------------------------------------------------------------

.subckt csa IN OUT VF VBP_CSA BWLIM VDDA VSS

* self-cascode gain stage
XM1   MID     IN       VSS    VSS    {{M1}}
XM2   OUT     IN       MID    VSS    {{M2}}

* current-source load
XMP   OUT     VBP_CSA  VDDA   VDDA   {{MP}}

* feedback and discharge
XCF   IN      OUT      {{CF}}
XMF   OUT     VF       IN     VSS    {{MF}}

* bandwidth limit
XMSN  OUT     BWLIM    BW     VSS    {{MSN}}
XMSP  OUT     BWLIMB   BW     VDDA   {{MSP}}
XCBW  BW      VSS      {{CBW}}
XMIN  BWLIMB  BWLIM    VSS    VSS    {{MIN}}
XMIP  BWLIMB  BWLIM    VDDA   VDDA   {{MIP}}

* C_BW hold while BWLIM is low
XMH   BW      BWLIMB   VSS    VSS    {{MH}}

.ends csa
