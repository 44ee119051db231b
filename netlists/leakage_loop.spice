* ----------------------------------------------------------------------------
* leakage_loop.spice    Leakage loop, size template
* ----------------------------------------------------------------------------

.subckt leakage_loop IN OUT VB_LEAK VR_LEAK LEAK_RST VDDA VSS

* tail and subtraction sources
XMT   TAIL    VB_LEAK  VDDA    VDDA    {{MT}}
XMC   SPLIT   VB_LEAK  VDDA    VDDA    {{MC}}

* input pair, mirror load and gain limit
* MG and MGD are stacks of MD's finger from their node to VSS, each gate
* on the top of its stack.
XMA   OTA        OUTF     TAIL       TAIL    {{MA}}
XMB   DIODE      INF      TAIL       TAIL    {{MB}}
XMD   DIODE      DIODE    VSS        VSS     {{MD}}
XMM   OTA        DIODE    VSS        VSS     {{MM}}
XMG   OTA@VSS    OTA      VSS@OTA    VSS     {{MG}}
XMGD  DIODE@VSS  DIODE    VSS@DIODE  VSS     {{MGD}}

* OUT-side and IN-side low passes
XMR   OUT     VR_LEAK  OUTF    VSS     {{MR}}
XCLP  OUTF    VSS      {{CLP}}
XMRI  IN      VR_LEAK  INF     VSS     {{MRI}}

* subtraction
XMS   SPLIT   OTA      VSS     VSS     {{MS}}
XMQ   SPLIT   SPLIT    VSS     VSS     {{MQ}}
XMK   DRIVE   SPLIT    VSS     VSS     {{MK}}
XMU   DRIVE   VB_LEAK  VDDA    VDDA    {{MU}}
XMLD  DRIVE   DRIVE    VDDA    VDDA    {{MLD}}

* loop low pass and reset
* Copies of RL join in series from DRIVE to GL, each with its gate on its
* end towards DRIVE.
XRL   DRIVE@GL  DRIVE@GL  GL@DRIVE  VSS  {{RL}}
XCL   GL      VDDA      {{CL}}
XCF   DRIVE   GL        {{CF}}
XMX   DRIVE   LEAK_RST  GL      VSS     {{MX}}

* leakage current into IN
XML   IN      GL       VDDA    VDDA    {{ML}}

.ends leakage_loop
