.. ----------------------------------------------------------------------------
.. sizer.rst    gm/ID transistor sizer datasheet
.. ----------------------------------------------------------------------------

================
Transistor sizer
================

1 Overview
==========

The sizer turns a request for one transistor into a drawn width and finger
count. A request names the device, its length, its drain current and one
of gm/ID, gm or VGS, at a given drain and bulk voltage, corner and
temperature. The sizer reads the operating point from gm/ID tables that
ngspice sweeps once for each model, corner and temperature of the IHP
SG13G2 devices sg13_lv_nmos and sg13_lv_pmos.

The data flows in one direction, as below.

::

    sizer/make_table.tcl                  ->  build/tables/MODEL_CORNER_TEMP.db
    design/CELL.tcl + build/tables        ->  build/sizes/CELL.csv
                                              build/sizes/CELL.op.csv

``make sizes`` runs ``tclsh sizer/write_sizes.tcl KIT design/CELL.tcl
build/tables build/sizes/CELL.csv``. It loads the design file, sizes every
request at the file's corner line and writes the size table, which the
netlist and the layout read. When the file holds requests, the operating
point of each sized device goes beside it in CELL.op.csv, with the columns
below.

============  ====================================================
Column        Meaning
============  ====================================================
instance      Instance name of the request
model         sg13_lv_nmos or sg13_lv_pmos
corner        Corner of the design file's corner line
temp_c        Temperature in C
gmid_per_v    gm/ID of the drawn device in 1/V
id_a          Drain current in A
w_um, l_um    Drawn width and length in um
fingers       Number of fingers
finger_w_um   Finger width in um
vgs_v         Gate-source voltage in V
vds_v, vsb_v  Drain-source and source-bulk voltage in V, as requested
gm_s, gds_s   Transconductance and output conductance in S
cgg_f         Total gate capacitance in F
ft_hz         Transit frequency gm / (2 pi cgg) in Hz
============  ====================================================

The figures are those of the drawn width, so gmid_per_v can differ a
little from the request's gm/ID (section 3). The voltages of a PMOS are
magnitudes, as in its request.

2 Tables
========

Each table holds one model at one corner and temperature and is made by
``tclsh sizer/make_table.tcl KIT MODEL CORNER TEMP TABLE.db WORKFOLDER``.
The grid keys are below.

=============  ==============================================  ==========
Key            Values                                          Column
=============  ==============================================  ==========
Finger width   0.5, 1, 2, 5 um                                 finger_nm
Length         0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2,   length_nm
               3, 5, 8, 10 um
VGS            0 to 1.2 V in 20 mV steps, 61 values            vgs_mv
VDS            0 to 0.2 V in 10 mV steps, then 0.25 to 1.2 V   vds_mv
               in 50 mV steps, 41 values
VSB            0, 0.2, 0.4, 0.6 V                              vsb_mv
Corner         tt, ss, ff                                      one table
Temperature    -20, 27 C                                       one table
=============  ==============================================  ==========

That gives 520208 points a table and 12 tables for the two devices. The
keys are stored as whole nanometres and millivolts, so that they compare
exactly. The PMOS is swept with negative voltages and stored with VGS, VDS
and VSB as magnitudes. Each point is one finger of the finger width
(ng=1), and the stored columns below belong to that one finger.

=======  ========================================================  ======
Column   Meaning                                                   Unit
=======  ========================================================  ======
ids      Drain current                                             A
gm       Transconductance                                          S
gds      Output conductance                                        S
gmb      Bulk transconductance                                     S
cgg      Gate capacitance, with cgsol and cgdol                    F
cgs      Gate-source capacitance, with cgsol                       F
cgd      Gate-drain capacitance, with cgdol                        F
cdd      Drain capacitance, with cgdol and cjd                     F
vth      Threshold voltage                                         V
sid      White noise current spectral density                      A2/Hz
sfl      Flicker noise current spectral density at 1 Hz            A2/Hz
=======  ========================================================  ======

PSP reports its overlap capacitances cgsol and cgdol and the drain
junction capacitance cjd apart from the intrinsic ones. The gate sees them
all, so cgg, cgs, cgd and cdd are stored as totals. An fT taken from the
intrinsic cgg alone read 39 % high against an AC run.

The view ``derived`` adds the columns below to every point.

=======  ==========================================  ======
Column   Definition                                  Unit
=======  ==========================================  ======
gmid     gm / ids                                    1/V
gm_gds   gm / gds                                    none
id_w     ids over the finger width                   A/um
ft       gm / (2 pi cgg)                             Hz
=======  ==========================================  ======

VGS is tabulated at 20 mV and not at 10 mV to hold the tables under the
1 GB budget. With these 13 lengths a 10 mV grid takes a table to 121 VGS
values and about 1.03 million points, and scaled from the size measured
below the 12 tables would fill about 1.64 GB. The grid may be coarsened in
VGS or L to meet the budget, but the fine VDS grid below 0.2 V stays. At
20 mV a table is 68.8 MB and the 12 tables are 826 MB, measured on the
tables of ``make tables`` on an 8-core machine, which built them in 77 s.

Each table is one ngspice run on one thread (``set num_threads=1``), and
``make tables`` runs as many at once as the machine has cores. The run
writes the text of ``wrdata`` for each finger width, length, VSB and VDS
range, 416 files a table, and make_table.tcl imports them into SQLite
through libsqlite3-tcl. The import refuses a file whose header, numbers or
grid voltages are wrong, and a table whose point count differs from the
grid. The database is written as TABLE.db.partial and renamed when whole.
The table ``meta`` holds the keys below.

===========  ======================================================
Key          Value
===========  ======================================================
device       Model name, sg13_lv_nmos or sg13_lv_pmos
type         nmos or pmos
corner       tt, ss or ff
temperature  -20 or 27
model_file   Path of the kit's cornerMOSlv.lib
kit          ihp-sg13g2
kit_version  First dated heading of the kit's CHANGELOG.md
simulator    ngspice version, from ngspice -v
finger_nm    Finger widths in nm
length_nm    Lengths in nm
vsb_mv       VSB values in mV
vds_mv       VDS values in mV
vgs_mv       VGS values in mV
===========  ======================================================

The sizer opens each table read-only and refuses one whose device, corner
or temperature differs from its file name, or whose grid keys do not read.

3 Requests
==========

A request is a dict of the fields below. It gives exactly one of gmid, gm
and vgs.

=========  ===================================================  ==========
Field      Meaning                                              Unit
=========  ===================================================  ==========
device     nmos or pmos                                         none
l          Length, one of the tabulated lengths                 um
gmid       Target gm/ID, above 0                                1/V
gm         Target transconductance, above 0, taken as gm / id   S
vgs        Target gate-source voltage, 0 or more                V
id         Drain current, above 0                               A
corner     tt, ss or ff                                         none
temp       -20 or 27                                            C
vds        Drain-source voltage, 0 to 1.2                       V
vsb        Source-bulk voltage, 0 to 0.6                        V
fingers    Optional number of fingers, 1 to 1000                none
finger     Optional finger width, 0.5 to 5                      um
count      Optional number of equal devices, 1 to 1000          none
=========  ===================================================  ==========

A count leaves the size alone and repeats the device in the size table's
count column. The template filler writes a counted device as that many
instance lines, NAME_1 to NAME_n. Where a template line writes a net as
``A@B``, the copies are joined in series from net A to net B. Copy k of n
then has ``A_B_(k-1)`` on its A side and ``A_B_k`` on its B side, and the
ends of the chain are A and B themselves, so that a line such as
``XRL DRIVE@GL DRIVE@GL GL@DRIVE VSS {{RL}}`` draws a chain of long devices
with each gate on its terminal towards DRIVE.

A design file sizes one cell with the lines below. The requests of a file
take their corner and temperature from its corner line.

==================================  ========================================
Line                                Meaning
==================================  ========================================
``cell NAME``                       The cell, once a file
``corner CORNER TEMP``              Corner and temperature of every request,
                                    once a file that holds requests
``request NAME {FIELD VALUE ...}``  One device to size, without corner and
                                    temp
``group A B ...``                   Requests above that share a finger width
``mos NAME MODEL W L FINGERS``      Fixed MOS size, with an optional count
                                    after FINGERS
``cap NAME MODEL W L``              Fixed cap_cmim, with an optional count
``res NAME MODEL W L``              Fixed rppd, with an optional count
==================================  ========================================

The current density ID/W depends on the finger width, so the width and
the fingers are found together. Without a finger count, the sizer looks up
the density that meets the target at the widest finger, 5 um, and starts
from the fewest fingers that keep W over them at most 5 um. At a fixed
count it repeats at the finger width W / fingers until that settles to
within 1e-7 of itself, and where the finger grows past 5 um it adds a
finger and goes on. The count only rises, since a count that could fall
again flipped between two values for a width just over a multiple of
5 um. A request that gives its fingers keeps them, and is refused where
its finger leaves the table. The search stops after 100 passes. The finger
width is then snapped to the 0.01 um grid, and every result is computed at
the drawn width, fingers times finger width, from the current density that
the request's ID gives there. A request that gives a finger width keeps it
unsnapped and takes its fingers from the request, or else the whole number
nearest W over that width.

The devices of a group all have the same device, L, corner and temperature
and may not give fingers or a finger width. Each is first sized alone.
Every member then takes the narrowest finger width that any member took
alone, snapped to 0.01 um, and the whole number of those fingers nearest
its own width at that finger width, one at least.

The sizer refuses a request with one of the errors below, which name the
request and, for a table, its path.

======================================  ======================================
Error                                   Cause
======================================  ======================================
unknown field, no FIELD                 A field outside the list above, or a
                                        required field missing
needs one of gmid, gm or vgs            None or more than one target
neither nmos nor pmos                   Bad device
no valid FIELD                          A value that is no number or below
                                        its floor, or bad fingers
L is not tabulated                      l off the table's lengths
outside the table's range               VDS, VSB or finger width off the
                                        grid, or a target beyond the curve
under the least finger width            Finger under 0.5 um at 1 finger or
                                        the fingers asked for
over the widest finger                  Finger over 5 um at the fingers asked
                                        for
no finger width in 100 passes           The finger width does not settle
table is missing                        No table for the model, corner and
                                        temperature
table is garbled                        Bad meta, grid, curve or value
group mixes, may not set its own        A group with mixed devices, lengths or
                                        corners, or fingers in a member
sets its own corner or temp             A design file's request with a corner
                                        or temperature of its own
no table (corner or temperature)        A corner or temperature that is not
                                        tabulated
======================================  ======================================

4 Interpolation
===============

The sizer finds the target on each VGS curve around the request, at up
to two finger widths, two VDS values and two VSB values, and weights the
operating points it finds, eight at most. Width-bound quantities are taken per um of finger
width before weighting and times the drawn width after it. The rules for
each axis are below.

=====================  ====================================================
Axis                   Interpolation
=====================  ====================================================
gm/ID on a curve       Linear in gm/ID, over the monotonic range from the
                       gm/ID peak towards strong inversion
VGS on a curve         Linear in VGS, for a vgs request
ID/W on a curve        Logarithmic in ID, for the current density
Between two VGS rows   Geometric for a quantity positive at both, linear
                       otherwise, and linear for VGS
VDS                    Linear
VSB                    Linear
Finger width           Logarithmic
L                      None, L must be tabulated
=====================  ====================================================

ID grows exponentially with VGS in weak inversion, so the positive
quantities are taken geometrically between the two grid points. A gm/ID
above the peak or below the last point of the falling range is refused
with the curve's range, as is a density outside the curve's currents.

5 Invariant
===========

``make check-invariant`` proves the sizer against ngspice. It sizes every
request of the design files in design/ and of sizer/trials.tcl once at the
file's corner line, then takes each drawn device (W, fingers and finger
width as sized) to tt, ss and ff at 27 C and -20 C. At each of these six points the sizer
predicts VGS, gm and gds at the request's ID, VDS and VSB from that
point's table, and an ngspice operating point of the device alone gives
the same three figures with ID forced.

A current-controlled source forces ID. It puts ID into a control node and
takes out the current that the drain source measures, and a unity voltage
source copies the control node onto the gate, so that gate leakage stays
out of the balance. The run uses reltol 1e-6, since at the default the
device reported a current 0.4 % from the forced one in weak inversion.
A run whose current lies more than 0.1 % from ID fails the check.

Each figure must agree within 10 %, taken against ngspice. The check
prints every point, every miss and the worst error, and writes each miss
as a row ``sizer:invariant:CELL.DEVICE@CORNER_TEMP`` into signoff/pending,
in the section ``Sizer invariant misses``. A request that the sizer
refuses is a miss at the design corner. The check fails with exit 1 when
the rows it writes differ from the rows that were there, so a new miss,
or a row whose miss is gone, stops the build until the list is committed.
It fails with exit 2 when it cannot run.

The trials of sizer/trials.tcl cover what the csa alone does not. They are
listed below.

===========  ======  ======  ========  ======  ======  ============
Trial        Device  L (um)  Finger    gm/ID   VDS     VSB (V)
                             (um)      (1/V)   (V)
===========  ======  ======  ========  ======  ======  ============
FINGER_050   nmos    0.5     0.5       15      0.60    0
FINGER_500   nmos    0.5     5.0       15      0.60    0
FINGER_140   nmos    0.5     1.4       15      0.60    0
PAIR_VSB     pmos    1.0     1.4       18      0.40    0.45
===========  ======  ======  ========  ======  ======  ============

The csa's own requests cover M1 at its operating VDS of 105 mV and MF at
VDS 0.1 V and VSB 0.4 V. The ``make`` run of this revision gave 48 points
with no miss, and the worst error was 1.6 %, in the gds of M1 at ss,
-20 C.

The fault ``sizer_pmos_tables`` of signoff/pixel.toml patches the sizer so
that it reads every NMOS request from the PMOS table of the same corner
and temperature, behind the header check. ``make check-invariant`` then
misses at M1 and MF at every point, with errors up to 146.5 %, and
refuses M2, which would need fingers over 5 um. signoff judges the fault
caught when the check fails and prints the miss of M1 at tt, 27 C.

6 Benchmark
===========

``make bench-sizer`` runs ``tclsh sizer/bench.tcl KIT 2 build/bench
doc/sizer.rst``. It builds the 12 tables from source in build/bench/tables
with 2 builds at once, times the build and sums the table files. It then
sizes 1000 requests drawn with a fixed seed over nmos and pmos, the
tabulated lengths, gm/ID 8 to 20 1/V, ID 0.1 to 10 uA on a log scale, VDS
0.1 to 1.0 V, VSB 0 to 0.6 V and the six corners and temperatures, and
times them. A request that the sizer refuses for its range or its finger
width is counted and is no failure. The budgets are 10 minutes for the
build on 2 cores and 1 GB for the tables. The run writes the table below
and then deletes its own tables.

.. bench-sizer figures begin

==========================  ====================  ===========
Figure                      Value                 Budget
==========================  ====================  ===========
Run                         ``make bench-sizer``
Commit                      2c8ee66
Host cores                  8
Load average at start       2.85
Date                        2026-12-22
Jobs                        2
Table build wall time (s)   388.5                 600 or less
Total table size (MB)       826.1                 under 1000
Tables                      12
Points a table              520208
Time for 1000 requests (s)  33.49
Time a request (ms)         33.49
Requests refused            407 of 1000
==========================  ====================  ===========

.. bench-sizer figures end
