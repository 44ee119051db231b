* ----------------------------------------------------------------------------
* leakage_loop.spice    Leakage loop, size template
* ----------------------------------------------------------------------------

.subckt leakage_loop IN OUT VB_LEAK VR_LEAK VDDA VSS

* tail and subtraction sources
XMT   TAIL    VB_LEAK  VDDA    VDDA    {{MT}}
XMC   SPLIT   VB_LEAK  VDDA    VDDA    {{MC}}

* input pair, mirror load and gain limit
XMA   OTA     OUTF     TAIL    TAIL    {{MA}}
XMB   DIODE   IN       TAIL    TAIL    {{MB}}
XMD   DIODE   DIODE    VSS     VSS     {{MD}}
XMM   OTA     DIODE    VSS     VSS     {{MM}}
XMG   OTA     OTA      VSS     VSS     {{MG}}

* OUT-side low pass
XMR   OUT     VR_LEAK  OUTF    VSS     {{MR}}
XCLP  OUTF    VSS      {{CLP}}

* subtraction
XMS   SPLIT   OTA      VSS     VSS     {{MS}}
XMQ   SPLIT   SPLIT    VSS     VSS     {{MQ}}
XMK   DRIVE   SPLIT    VSS     VSS     {{MK}}
XMLD  DRIVE   DRIVE    VDDA    VDDA    {{MLD}}

* loop low pass
* Copies of RL join in series from DRIVE to GL, each with its gate on its
* end towards DRIVE.
XRL   DRIVE@GL  DRIVE@GL  GL@DRIVE  VSS  {{RL}}
XCL   GL      VDDA     {{CL}}

* leakage current into IN
XML   IN      GL       VDDA    VDDA    {{ML}}

.ends leakage_loop
