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
little from the request's gm/ID, at most by the bounds of section 3. The
voltages of a PMOS are magnitudes, as in its request. A run that fails
removes both files of an earlier run, so neither a size table nor an
operating point of an older design survives it.

The tables serve two more tools, the lookup of section 8 and the curves of
section 7, and section 9 walks a new cell from its design file to its
netlist.

2 Tables
========

Each table holds one model at one corner and temperature and is made by
``tclsh sizer/make_table.tcl KIT MODEL CORNER TEMP TABLE.db WORKFOLDER``.
The grid keys are below.

=============  ==============================================  ==========
Key            Values                                          Column
=============  ==============================================  ==========
Finger width   0.15, 0.25, 0.5, 1, 2, 5 um                     finger_nm
Length         0.13, 0.25, 0.35, 0.5, 0.75, 1, 2, 5, 8, 10 um  length_nm
VGS            0 to 1.2 V in 20 mV steps, 61 values            vgs_mv
VDS            0 to 0.2 V in 10 mV steps, then 0.25 to 1.2 V   vds_mv
               in 50 mV steps, 41 values
VSB            0, 0.2, 0.4, 0.6 V                              vsb_mv
Corner         tt, ss, ff                                      one table
Temperature    -20, 27 C                                       one table
=============  ==============================================  ==========

That gives 600240 points a table and 12 tables for the two devices. The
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

The narrowest finger is 0.15 um, the kit's least drawable width on its
10 nm grid. ID/W changes fast with the finger width below 0.5 um, so
0.25 um is tabulated as well. The table gives the figures below, from
tests tables-7.8 and tables-7.9 (NMOS, L 0.5 um, VDS 0.6 V, VSB 0, tt,
27 C), against a lone 0.15 um finger in ngspice.

==============================  ===============  ===============
Curve read                      ID/W error       VGS error
==============================  ===============  ===============
0.15 um, gm/ID 20 and 10 /V     -0.05, +0.07 %   +0.1, +0.2 mV
0.25 um, gm/ID 20 and 10 /V     -13.0, -8.0 %    +6.3, +10.3 mV
==============================  ===============  ===============

Widths between two tabulated ones are interpolated logarithmically. The
trials FINGER_020 and NARROW_P of section 5 put the largest error of that
at the shortest length, 0.13 um, where ID/W bends most with width.

The two narrow widths cost points, and the tables must stay under the
1 GB budget (1000 MB of 1e6 bytes) with the fine VDS grid below 0.2 V
kept. The lengths 0.18, 1.5 and 3 um were therefore dropped, and no
design file or trial requests them. VGS stays at 20 mV, since a 10 mV grid
takes a table to 121 VGS values and 1190640 points, and scaled from the
size below the 12 tables would fill about 1.89 GB. A table is 79.4 MB and
the 12 tables are 953.2 MB, measured by the ``make bench-sizer`` run of
section 6 on commit becfbd5.

Each table is one ngspice run on one thread (``set num_threads=1``), and
``make tables`` runs as many at once as the machine has cores. The run
writes the text of ``wrdata`` for each finger width, length, VSB and VDS
range, 480 files a table, and make_table.tcl imports them into SQLite
through libsqlite3-tcl. Tcl checks the header of each file and squeezes
its blanks to single spaces. SQLite's ``copy`` then loads the file whole
into a staging table of REAL columns, where a field that SQLite cannot
read as a number, such as nan, inf or a word, stays text. SQL checks the
staged rows and stores them with one INSERT ... SELECT, which turns the
voltages into keys and sums the capacitances. The checks are below, each
naming the file and, for a row, its line.

==============================================  ==========================
Check                                           Error
==============================================  ==========================
Header names, in order                          has header, has column
                                                where another belongs
17 fields a line                                has N fields, not 17
Every field a finite decimal, at most 1e300     holds 'VALUE', which is
in magnitude                                    no number
VGS and VDS on the grid of the file's sweep     lies off the grid
No grid point twice                             repeats the point of line
Every grid point of the sweep                   holds N points, not the M
                                                of its sweep
Points of the whole table                       holds N points, not the M
                                                of the grid
==============================================  ==========================

The database is written as TABLE.db.partial, without a journal on disk or
a sync, and renamed when whole. A refused file deletes it, so no table is
left. make_table.tcl prints the points and the seconds of the ngspice run
and of the import apart, as below.

::

    tables: TABLE.db holds 600240 points, ngspice 17.60 s, import 10.79 s

In the ``make bench-sizer`` run of section 6, on commit becfbd5 with 2
builds at once, each table took 16.7 to 19.9 s in ngspice and 8.9 to
10.5 s in the import. The import of commit 4da9c70, which read each line
in Tcl, took 53.0 s on the sweep files of the NMOS at tt, 27 C of the same
grid.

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
or temperature differs from its file name, whose type or kit is not that
of the device, or whose grid keys do not read.

3 Requests
==========

A request is a dict of the fields below. It gives exactly one of gmid, gm
and vgs, and each field once.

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
vds        Drain-source voltage, above 0 up to 1.2              V
vsb        Source-bulk voltage, 0 to 0.6                        V
fingers    Optional number of fingers, 1 to 1000                none
finger     Optional finger width, 0.15 to 5                     um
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

The filler refuses a chain that cannot join, naming the template, its line
and the net. Every ``A@B`` needs its ``B@A`` on the same line, or the
copies would dangle or short. The inner nets ``A_B_k`` belong to the chain
alone, so a template that writes such a net elsewhere is refused rather
than merged with it. An ``A@B`` on a line without a placeholder would
reach the netlist as a literal name and is refused too.

A design file sizes one cell with the lines below. The requests of a file
take their corner and temperature from its corner line. The cell line is
required, once, and the invariant check refuses two design files of one
cell. Fingers and counts of fixed lines lie between 1 and 1000, as those
of a request do.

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

Whole fingers and the 0.01 um grid move the drawn device off its target,
so the drawn device is judged against the request at the end. The bounds
are below.

=========  =====================================================
Target     A drawn device is refused when it lies further off
=========  =====================================================
gm/ID, gm  5 % of the target
VGS        10 mV from the target
=========  =====================================================

The refusal gives the drawn width and fingers with both figures. A request
that fixes both its finger width and its fingers is drawn as asked, since
nothing is left for the sizer to choose, and the size run prints its miss
beside the device. RL of the leakage loop is such a device, at VGS
44.3 mV against the 0 V asked in ``make sizes`` on commit becfbd5.

The sizer refuses a request with one of the errors below. Each names the
request and, for a table, its path. From a design file each also begins
with the file and the line of the request, or of the corner line for a
corner or temperature without a table, and the size run gives every
refusal of the file at once and writes neither the size table nor the
operating points. A table that is missing or garbled is no refusal. It
stops the size run and the invariant check with its own error, so that it
never stands as a refused request.

======================================  ======================================
Error                                   Cause
======================================  ======================================
unknown field, no FIELD                 A field outside the list above, or a
                                        required field missing
gives FIELD twice                       A field given twice
needs one of gmid, gm or vgs            None or more than one target
neither nmos nor pmos                   Bad device
no valid FIELD                          A value that is no number or below
                                        its floor, or bad fingers
drain current at VDS 0                  vds 0, where the device carries no
                                        current
drawn ... gives                         The drawn device misses its target
needs N fingers, more than 1000         A width of over 1000 fingers
L is not tabulated                      l off the table's lengths
outside the table's range               VDS, VSB or finger width off the
                                        grid, or a target beyond the curve
under the least finger width            Finger under 0.15 um at 1 finger or
                                        the fingers asked for
over the widest finger                  Finger over 5 um at the fingers asked
                                        for
no finger width in 100 passes           The finger width does not settle
table is missing                        No table for the model, corner and
                                        temperature
table is garbled                        Bad meta, grid, curve or value, a
                                        type or kit in the meta that is not
                                        the device's, or a drain current
                                        below 0, or 0 above VDS 0
group mixes, may not set its own        A group with mixed devices, lengths or
                                        corners, or fingers in a member
refused MEMBER of its group             Another member of the group is
                                        refused
sets its own corner or temp             A design file's request with a corner
                                        or temperature of its own
no table (corner or temperature)        A corner or temperature that is not
                                        tabulated
======================================  ======================================

4 Interpolation
===============

The sizer finds the target on each VGS curve around the request, at up
to two finger widths, two VDS values and two VSB values, and weights the
operating points it finds, eight at most. Width-bound quantities are
taken per um of finger width before weighting and times the drawn width
after it. The rules for each axis are below.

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

The curve at VDS 0 carries no current, so no target can be found on it.
For a VDS between 0 and the first grid point above it, 10 mV, the two
curves are blended row by row, linearly in VDS, before the target is
found. ID and gm then scale with VDS and gm/ID holds, which is the
device's own behaviour near VDS 0 within a few percent. The trial
LOW_VDS of the invariant check runs at 5 mV. A request at VDS 0 itself is
refused.

5 Invariant
===========

``make check-invariant`` proves the sizer against ngspice. It sizes every
request of the design files in design/ and of sizer/trials.tcl once at the
file's corner line, then takes each drawn device (W, fingers and finger
width as sized) to tt, ss and ff at 27 C and -20 C. At each of these six
points the sizer predicts VGS, gm and gds at the request's ID, VDS and VSB
from that point's table, and an ngspice operating point of the device
alone gives the same three figures with ID forced.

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
refuses is a miss at the design corner, and the row gives the refusal
with its file and line. The check fails with exit 1 when the rows it
writes differ from the rows that were there, so a new miss, or a row whose
miss is gone, stops the build until the list is committed. It fails with
exit 2 when it cannot run: a missing or garbled table, an error of the
sizer that is no refusal, or two design files of one cell.

The trials of sizer/trials.tcl cover what the csa alone does not. They are
listed below.

===========  ======  ======  ========  ======  =======  =======
Trial        Device  L (um)  Finger    gm/ID   VDS (V)  VSB (V)
                             (um)      (1/V)
===========  ======  ======  ========  ======  =======  =======
FINGER_015   nmos    0.5     0.15      15      0.60     0
FINGER_020   nmos    0.13    0.2       15      0.60     0
NARROW_P     pmos    0.13    0.2       15      0.60     0
NARROW_PAIR  nmos    0.5     sized     15      0.50     0.3
FINGER_050   nmos    0.5     0.5       15      0.60     0
FINGER_500   nmos    0.5     5.0       15      0.60     0
FINGER_140   nmos    0.5     1.4       15      0.60     0
PAIR_VSB     pmos    1.0     1.4       18      0.40     0.45
LOW_VDS      nmos    0.75    sized     15      0.005    0
===========  ======  ======  ========  ======  =======  =======

Each trial draws one finger at its target, and NARROW_PAIR, the pair of
the worked cell of section 9, is drawn at the least width of 0.15 um. The
csa's own requests cover M1 at its operating VDS of 83 mV and MF at VDS
0.1 V and VSB 0.38 V. The ``make check-invariant`` of ``.ci/run`` on a
clean clone of commit becfbd5 gave 246 points with no miss. The worst
error was 8.3 %, in the gm of NARROW_P at ff, -20 C, where the finger lies
between the two narrowest tabulated widths at the shortest length. FINGER_020
gave up to 5.3 % in gm and LOW_VDS up to 5.7 % in gds.

The fault ``sizer_pmos_tables`` of signoff/pixel.toml patches the sizer so
that it reads every NMOS request from the PMOS table of the same corner
and temperature, behind the header check. Applied by hand to a copy of
commit 559d090, the check then misses at 145 device points. M1, M2 and MF
of the csa miss at all six points, with errors up to 194.7 %. signoff
judges the fault caught when the check fails and prints the miss of M1 at
tt, 27 C, as the faults group of the same ``.ci/run`` did.

6 Benchmark
===========

``make bench-sizer`` runs ``tclsh sizer/bench.tcl KIT 2 build/bench
doc/sizer.rst``. It builds the 12 tables from source in build/bench/tables
with 2 builds at once, times the build and sums the table files. Each
build's line from make_table.tcl gives the seconds of its ngspice run and
of its import, and a build without that line fails the benchmark. The
benchmark sums both over the 12 tables, divides the sums by every stored
point of the 12, and gives the largest ratio of import to ngspice time of
any one table. It then sizes 1000 requests drawn with a fixed seed over
nmos and pmos, the tabulated lengths, gm/ID 8 to 20 1/V, ID 0.1 to 10 uA
on a log scale, VDS 0.1 to 1.0 V, VSB 0 to 0.6 V and the six corners and
temperatures, and times them. A request that the sizer refuses for its
range or its finger width is counted and is no failure. The budgets are
10 minutes for the build on 2 cores, 1 GB for the tables, and an import
no slower than the ngspice run of its table. The run prints a line when
the import took longer, writes the table below and then deletes its own
tables. In the run below the import took about half the time of ngspice,
and every refused request asked for a finger under 0.15 um.

.. bench-sizer figures begin

===============================  ====================  ====================
Figure                           Value                 Budget
===============================  ====================  ====================
Run                              ``make bench-sizer``
Commit                           becfbd5
Host cores                       2
Load average at start            1.84
Date                             2026-12-23
Jobs                             2
Table build wall time (s)        168.3                 600 or less
ngspice time, all tables (s)     218.0
Import time, all tables (s)      114.8                 ngspice time or less
ngspice time a point (us)        30.27
Import time a point (us)         15.94
Largest import/ngspice, a table  0.57                  1 or less
Total table size (MB)            953.2                 under 1000
Tables                           12
Points a table                   600240
Time for 1000 requests (s)       35.28
Time a request (ms)              35.28
Requests refused                 219 of 1000
===============================  ====================  ====================

.. bench-sizer figures end

7 Curves
========

``make curves`` draws the gm/ID design curves of both devices from the
tt, 27 C tables into doc/curves/. Each picture plots one quantity against
gm/ID at VDS 0.6 V, VSB 0 and a finger width of 1 um, with one curve for
each length in the table's meta (length_nm), so a new grid needs no
change to the generator. The quantities come from the view ``derived``
(section 2), and all three are drawn on a log axis, since the PMOS gm/gds
reaches some thousands at long L.

Each curve runs from its gm/ID peak towards strong inversion, the range
that the sizer searches (section 4). The weak-inversion tail below the
peak is left out, and so is any point without a positive drain current.
The pictures are listed below.

==================================  ============  ======================
File                                Device        Quantity
==================================  ============  ======================
doc/curves/sg13_lv_nmos_gm_gds.png  sg13_lv_nmos  gm/gds
doc/curves/sg13_lv_nmos_id_w.png    sg13_lv_nmos  ID/W in A/um
doc/curves/sg13_lv_nmos_ft.png      sg13_lv_nmos  fT in Hz
doc/curves/sg13_lv_pmos_gm_gds.png  sg13_lv_pmos  gm/gds
doc/curves/sg13_lv_pmos_id_w.png    sg13_lv_pmos  ID/W in A/um
doc/curves/sg13_lv_pmos_ft.png      sg13_lv_pmos  fT in Hz
==================================  ============  ======================

The target runs ``tclsh sizer/curves.tcl build/tables doc/curves
build/curves sg13_lv_nmos sg13_lv_pmos``. For each device it writes a
gnuplot script with the curves as inline data to build/curves/MODEL.gp
and runs gnuplot on it, with the pngcairo terminal at 600 by 400 pixels.
gnuplot comes from Debian's gnuplot-nox, which ``.ci/run`` installs. The
pictures are generated files, committed with their generator, and each
names ``make curves`` and sizer/curves.tcl in its lower right corner. The
pictures now in doc/curves/ are those of ``make curves`` on a clean clone
of commit becfbd5, from the tables of the grid of section 2 with its ten
lengths, and are 39 to 48 kB each.

The generator stops with exit 1 and one of the errors below, which name
the table or the gnuplot script. It writes no picture of a device whose
table is refused.

=========================================  ===============================
Error                                      Cause
=========================================  ===============================
the MODEL table at tt, 27 C is missing     No table file of that name
holds KEY VALUE, not the WANT asked for    The meta names another device,
                                           corner or temperature
is garbled                                 No SQLite file, or no meta
has a garbled grid: length_nm              No lengths in the meta
has no point at finger width, VSB or VDS   No point at 1 um, 0 V or 0.6 V
has no point at finger 1 um, L ...         A length of the meta without
                                           its curve
is no number                               An empty or non-numeric value
has no falling gm/ID range                 A curve that peaks at its last
                                           point
which a log axis cannot show               A quantity of 0 or less on the
                                           falling range
gnuplot is not on PATH                     No gnuplot
gnuplot failed on SCRIPT                   gnuplot exits with an error
gnuplot wrote no or an empty PICTURE       A picture missing or empty
                                           after the run
is no PNG                                  A picture without the PNG
                                           signature
=========================================  ===============================

The pictures of the tt, 27 C tables are below.

.. image:: curves/sg13_lv_nmos_gm_gds.png
   :alt: gm/gds against gm/ID of sg13_lv_nmos

.. image:: curves/sg13_lv_nmos_id_w.png
   :alt: ID/W against gm/ID of sg13_lv_nmos

.. image:: curves/sg13_lv_nmos_ft.png
   :alt: fT against gm/ID of sg13_lv_nmos

.. image:: curves/sg13_lv_pmos_gm_gds.png
   :alt: gm/gds against gm/ID of sg13_lv_pmos

.. image:: curves/sg13_lv_pmos_id_w.png
   :alt: ID/W against gm/ID of sg13_lv_pmos

.. image:: curves/sg13_lv_pmos_ft.png
   :alt: fT against gm/ID of sg13_lv_pmos

8 Lookup
========

The tables also serve a designer apart from the sizer. A lookup returns
every stored and derived column of one tabulated device against gm/ID, VGS
or ID/W, at a given L, VDS, VSB, finger width, corner and temperature. It
runs through the sizer's own checks and interpolation (sections 3 and 4),
so it refuses what the sizer refuses, VDS 0 and an untabulated L among
them. Its fields are below.

=========  =====================================================  ========
Field      Meaning                                                Unit
=========  =====================================================  ========
device     nmos or pmos                                           none
l          Length, one of the tabulated lengths                   um
corner     tt, ss or ff                                           none
temp       -20 or 27                                              C
vds        Drain-source voltage, above 0 up to 1.2                V
vsb        Source-bulk voltage, 0 to 0.6                          V
finger     Finger width, 0.15 to 5                                um
gmid       Target gm/ID, one of gmid, vgs and id_w                1/V
vgs        Target gate-source voltage                             V
id_w       Target current density                                 A/um
=========  =====================================================  ========

The lookup gives the columns below, in this order. The width-bound ones
are per um of width at the finger width asked, so a device of W um
carries W times them.

=========  ============================================  ===========
Column     Meaning                                       Unit
=========  ============================================  ===========
vgs        Gate-source voltage                           V
vth        Threshold voltage                             V
id_w       Current density ID/W                          A/um
gmid       gm/ID                                         1/V
gm_gds     Intrinsic gain gm/gds                         none
ft         Transit frequency gm / (2 pi cgg)             Hz
gm_w       gm per um                                     S/um
gds_w      gds per um                                    S/um
gmb_w      gmb per um                                    S/um
cgg_w      Total gate capacitance per um                 F/um
cgs_w      Gate-source capacitance per um                F/um
cgd_w      Gate-drain capacitance per um                 F/um
cdd_w      Drain capacitance per um                      F/um
sid_w      White noise current density per um            A2/Hz/um
sfl_w      Flicker noise current density at 1 Hz per um  A2/Hz/um
=========  ============================================  ===========

In Tcl the lookup is ``::sizer::query NAME FIELDS`` after ``source
sizer/sizer.tcl`` and ``::sizer::setup KIT TABLES``. It returns the
columns as a dict, and a refusal raises an error with the code ``SIZER
REFUSED``. From the command line it is ``tclsh sizer/lookup.tcl KIT TABLES
FIELD VALUE ...``, with an optional ``show COLUMN,...`` that picks the
columns printed. It exits 1 on a refusal and 2 on a bad command line. A
1 um NMOS finger at L 0.5 um, VDS 0.6 V, VSB 0, tt, 27 C and gm/ID 15 is
looked up as below.

::

    $ tclsh sizer/lookup.tcl ihp-sg13g2 build/tables device nmos corner tt \
        temp 27 l 0.5 vds 0.6 vsb 0 finger 1 gmid 15 show vgs,id_w,gm_gds,ft
    vgs      = 0.359774       V
    id_w     = 3.09461e-06    A/um
    gm_gds   = 27.1422        none
    ft       = 2.04019e+09    Hz

A device of that finger thus carries 3.09 uA for each um of width at
gm/ID 15, with an intrinsic gain of 27 and an fT of 2.0 GHz.

Each mode is compared once with a lone 1 um NMOS finger in ngspice, at
VDS 50 mV and VSB 0.4 V, with the looked-up current forced at its drain
(tests lookup-1.1 to lookup-1.6). VGS agrees within 2 mV and gm/ID within
1 %. The same lookup of the PMOS, or with VDS and VSB exchanged, falls
outside both bounds.

9 A worked cell
===============

A new cell takes a design file, a netlist template and two commands. The
worked cell is a five-transistor OTA with its NMOS pair at gm/ID 15 and
L 0.5 um on a 1 uA tail, kept as tests/cases/worked_ota.tcl and
tests/cases/worked_ota.spice. Its design file is below.

::

    cell   ota
    corner tt 27

    # input pair
    request MA  {device nmos  l 0.5   gmid 15  id 5e-7   vds 0.5   vsb 0.3}
    request MB  {device nmos  l 0.5   gmid 15  id 5e-7   vds 0.5   vsb 0.3}
    group   MA MB

    # mirror load
    request MC  {device pmos  l 1.0   gmid 12  id 5e-7   vds 0.4   vsb 0}
    request MD  {device pmos  l 1.0   gmid 12  id 5e-7   vds 0.4   vsb 0}
    group   MC MD

    # tail
    request MT  {device nmos  l 2.0   gmid 12  id 1e-6   vds 0.3   vsb 0}

Each request gives the device's own VDS and VSB at the cell's operating
point, here with the pair's source 0.3 V over VSS. The template writes
each device as a kit subcircuit, so every instance name begins with X,
and the pins follow in the kit's order, drain, gate, source and bulk.
``{{NAME}}`` ends the line.

::

    .subckt ota INP INN OUT VBN VDDA VSS
    XMA   MIRROR  INP     TAIL    VSS     {{MA}}
    XMB   OUT     INN     TAIL    VSS     {{MB}}
    XMC   MIRROR  MIRROR  VDDA    VDDA    {{MC}}
    XMD   OUT     MIRROR  VDDA    VDDA    {{MD}}
    XMT   TAIL    VBN     VSS     VSS     {{MT}}
    .ends ota

The two commands below size the cell and fill its template.

::

    tclsh sizer/write_sizes.tcl ihp-sg13g2 ota.tcl build/tables ota.csv
    tclsh sizer/fill_netlist.tcl ihp-sg13g2 ota.spice ota.csv ota_sized.spice

The filler puts the model and its parameters in place of ``{{NAME}}``,
w and l in um with the unit u and ng the number of fingers. A device with
a count above one becomes that many lines, NAME_1 to NAME_n. The OTA's
lines come out as below on the tables of commit becfbd5.

.. worked cell netlist begin

::

    XMA   MIRROR  INP     TAIL    VSS     sg13_lv_nmos w=0.15u l=0.5u ng=1
    XMB   OUT     INN     TAIL    VSS     sg13_lv_nmos w=0.15u l=0.5u ng=1
    XMC   MIRROR  MIRROR  VDDA    VDDA    sg13_lv_pmos w=0.49u l=1u ng=1
    XMD   OUT     MIRROR  VDDA    VDDA    sg13_lv_pmos w=0.49u l=1u ng=1
    XMT   TAIL    VBN     VSS     VSS     sg13_lv_nmos w=0.6u l=2u ng=1

.. worked cell netlist end

The pair would need 0.145 um at gm/ID 15 on the 0.15 um curve, under the
kit's least width, so it is drawn at 0.15 um and gives gm/ID 15.18, inside
the 5 % bound of section 3. Test requests-5.1 sizes and fills the worked
cell and holds these lines to the ones that the two commands give.
