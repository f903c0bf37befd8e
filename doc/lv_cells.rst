Drive cells
===========

INV_X1, INV_X4 and BUF_X4 are the 1.2 V cells that a synthesised netlist and a routed block need
around the shifters. They sit in the ordinary 5.04 um row with its rings (doc/template.rst), so
every NMOS group is closed by a ptap1 ring and every PMOS group by an ntap1 ring, and the gates of
the two halves join in Metal1 across the inner ring strips.

.. list-table::
   :header-rows: 1

   * - cell
     - devices (fingers x width, um)
     - sites
     - area (um2)
     - kit cell
     - kit area (um2)
     - ratio
   * - INV_X1
     - MN0 2 x 0.80, MP0 2 x 0.92
     - 5
     - 12.10
     - sg13g2_inv_1
     - 5.44
     - 2.22
   * - INV_X4
     - MN0 4 x 0.64, MP0 4 x 0.91
     - 7
     - 16.93
     - sg13g2_inv_4
     - 10.89
     - 1.56
   * - BUF_X4
     - MN0 2 x 0.85, MP0 2 x 0.79, MN1 4 x 0.85, MP1 4 x 0.79
     - 9
     - 21.77
     - sg13g2_buf_4
     - 14.52
     - 1.50

The area targets are at most 5 sites for INV_X1 and at most 1.6 times the kit cell for INV_X4 and
BUF_X4. All three are met.

Layout
------

Each side of a cell is one Activ with its drains shared between fingers and its sources on the
rails. INV_X1 and INV_X4 contact their gates on a pad beside the Activ's left end
(``Cell.gate_pad``), so no contact sits between the Activ and its inner ring strip and the PMOS
fingers reach 0.92 um where a contact above or below allows 0.81 um. The input rises straight from
the NMOS pad to the PMOS pad at the left edge, and the output from the drain columns, away from it.

- INV_X1 has one drain column a side, and the output strap joins them directly.
- INV_X4 needs its pad 0.23 um from the Activ instead of 0.24 um to fit four fingers in 7 sites.
  The contact then moves out along the bar to clear the end column, and the PMOS fingers are
  0.91 um. At 0.22 um they would be 0.885 um on paper, but Magic draws device widths on a 10 nm
  grid, so 0.88 um in practice. With 0.76 um NMOS fingers that gave a worst FO4 ratio of 1.037
  against 1.031 and a rising edge into fan-out 5 at ss of 1.129 against 1.109 times the kit cell.
  The rule sum is exactly 7 sites. Each side joins its two drain columns past the middle source
  column.
- BUF_X4 holds both stages on one six-finger Activ a side, the first stage at the left end sharing
  its outer source column with the output stage. A pad beside the Activ would take 10 sites, so its
  gate contacts sit above the NMOS and below the PMOS, and the PMOS fingers are 0.79 um, 0.02 um
  short of the 0.81 um limit because the A_N contact must keep M1.b to the shared supply column.
  A_N crosses the channel midway between A and X.

Every pin arm lies on Metal1 track 5 (A) or 6 (Y, X) and reaches two or three Metal2 tracks.

INV_X1
------

INV_X1 was a 4-site cell with one 0.54 um NMOS and one 0.80 um PMOS finger. In an FO4 chain it was
1.28 to 1.30 times slower than sg13g2_inv_1, mostly because of its wiring (see below). The redrawn
cell has two fingers a side on a shared drain and pads beside the Activ. A wider device carries the
fixed wiring better, so the NMOS finger was chosen for the FO4 ratio, with the PMOS fingers at their
0.92 um limit. The sweep used the FO4 bench of the last section, which takes its delay at the second
stage of the chain and so reads a little lower than the FO4 chain of ``make compare`` (third stage),
on each variant's extracted netlist (2026-12-20, ngspice 45, the recipe of commit b6e6b51 with MN0
changed):

.. list-table:: FO4 delay over sg13g2_inv_1's, Y rising / falling
   :header-rows: 1

   * - NMOS finger (um)
     - tt
     - ss
   * - 0.62
     - 1.095 / 1.089
     - 1.097 / 1.092
   * - 0.70
     - 1.077 / 1.075
     - 1.073 / 1.075
   * - 0.80
     - 1.068 / 1.066
     - 1.056 / 1.063
   * - 0.90
     - 1.068 / 1.063
     - 1.048 / 1.058
   * - 1.00
     - 1.076 / 1.064
     - 1.048 / 1.057

We took 0.80 um. Wider fingers move the ratios by less than 1 %, while the input capacitance and
leakage grow.

INV_X1's input capacitance is the library's reference load. It went from 2.79 to 6.28 fF at tt
(6.05 fF at ss), so fan-out 1, 5 and 11 are now 6.28, 31.4 and 69.0 fF at tt, and every Liberty
table, every figure at fan-out 5 in doc/kit_comparison.rst, the output load of the routed block's
SDC and the load of the synthesis constraints were made again with the new value. The lsup_energy
bench keeps its own fixed 13.9 fF. ISOLO_X1 and sg13g2_nor2b_1 got a 3 ns window per edge
(doc/characterisation.rst), because their two-transistor stacks no longer settled into 69 fF at ss
within 2 ns.

INV_X4
------

With the PMOS fingers fixed at 0.91 um (3.64 um against the kit's 4.48 um), the rising output into
the fan-out-5 load at ss is the figure to watch. A narrower NMOS helps it, because less of the PMOS
current is lost to the NMOS while the input falls, and costs the falling edge and a little FO4. The
sweep on the extracted netlists (2026-12-20, the FO4 bench of the last section and the fan-out-5
load of 31.4 fF at tt and 30.3 fF at ss with a 0.1 ns slew, against sg13g2_inv_4 on the same
benches):

.. list-table:: INV_X4 over sg13g2_inv_4
   :header-rows: 1

   * - NMOS finger (um)
     - FO4 rise / fall, tt
     - FO4 rise / fall, ss
     - fan-out 5 rise / fall, tt
     - fan-out 5 rise / fall, ss
   * - 0.76
     - 1.031 / 1.025
     - 1.021 / 1.025
     - 1.094 / 0.975
     - 1.109 / 0.972
   * - 0.66
     - 1.037 / 1.029
     - 1.035 / 1.031
     - 1.086 / 1.041
     - 1.100 / 1.046
   * - 0.64
     - 1.039 / 1.031
     - 1.040 / 1.034
     - 1.085 / 1.055
     - 1.098 / 1.064
   * - 0.62
     - 1.042 / 1.033
     - 1.045 / 1.037
     - 1.083 / 1.071
     - 1.097 / 1.083
   * - 0.60
     - 1.046 / 1.035
     - 1.051 / 1.040
     - 1.082 / 1.087
     - 1.095 / 1.103

At 0.76 um, the best for FO4, the rising edge at ss missed the 1.1 target. We took 0.64 um, which
keeps every figure within 1.1, the worst being that rising edge at 1.098.

BUF_X4
------

BUF_X4 is two inverters. The first (MN0, MP0) drives A_N and the output inverter (MN1, MP1) drives X
with four fingers a side. Both stages share one Activ a side, so every finger on a side has the same
width. The first stage was sized for the delay into the fan-out-5 load at the output, 0.1 ns input
slew, both edges, tt and ss. Its finger count and the common NMOS finger width were swept.

- The first stage needs two PMOS fingers. With one, X falls about 40 ps later.
- Three fingers a side would be faster still but need 10 sites.
- Of the drawn NMOS widths, 0.95 um is the fastest into fan-out 5, but it adds input capacitance
  and brings the FO4 fall to 1.10 times the kit cell. At 0.85 um the slower (falling) edge is at
  most 0.3 ps behind.

The schematic rows below use estimated diffusion and 2.0, 1.5 and 1.0 fF lumped on A_N, X and A,
and an output stage of 4 x 0.85 / 4 x 0.79 um unless noted. The extracted rows are built layouts
(2026-12-20, ngspice 45).

.. list-table:: BUF_X4 into fan-out 5, X rise / fall (ps)
   :header-rows: 1

   * - first stage N / P (um)
     - fingers N / P
     - netlist
     - tt
     - ss
   * - 0.85 / 0.79
     - 1 / 1
     - schematic
     - 119.9 / 142.5
     - 169.7 / 203.8
   * - 1.70 / 0.79
     - 2 / 1
     - schematic
     - 98.1 / 146.1
     - 136.2 / 209.3
   * - 0.85 / 1.58
     - 1 / 2
     - schematic
     - 121.6 / 103.0
     - 172.5 / 143.1
   * - 0.97 / 0.75 (own Activs, output PMOS 4 x 0.92)
     - 1 / 1
     - schematic
     - 110.8 / 152.8
     - 155.4 / 219.5
   * - 1.70 / 1.58
     - 2 / 2
     - schematic
     - 99.1 / 104.9
     - 137.6 / 146.0
   * - 2.55 / 2.37 (10 sites)
     - 3 / 3
     - schematic
     - 91.4 / 92.4
     - 127.5 / 127.3
   * - 1.50 / 1.58 (output NMOS 3.0)
     - 2 / 2
     - extracted
     - 97.3 / 100.1
     - 136.2 / 140.3
   * - 1.70 / 1.58 (output NMOS 3.4), taken
     - 2 / 2
     - extracted
     - 95.8 / 99.6
     - 134.1 / 139.2
   * - 1.90 / 1.58 (output NMOS 3.8)
     - 2 / 2
     - extracted
     - 94.7 / 99.6
     - 132.5 / 138.9

Its input has 3.28 um of gate against the kit cell's 2.42 um and about 1.0 fF of wire on A against
0.51 fF, which is why the FO4 fall is its closest figure to the target.

Beside the kit
--------------

From doc/kit_comparison.rst (``make compare`` of 2026-12-20 at commit 8baad1a), every cell
extracted, 0.1 ns input slew. Fan-out 5 is 31.4 fF at tt and 30.3 fF at ss.
Each cell is given as ours / kit in ps, then the ratio, rising / falling output.

.. list-table::
   :header-rows: 1

   * - figure
     - INV_X1, sg13g2_inv_1
     - INV_X4, sg13g2_inv_4
     - BUF_X4, sg13g2_buf_4
   * - area (um2)
     - 12.1 / 5.44, 2.22
     - 16.9 / 10.9, 1.56
     - 21.8 / 14.5, 1.50
   * - fan-out 5, tt
     - 94.5 / 128, 72.0 / 111; 0.737 / 0.650
     - 67.3 / 62.0, 60.9 / 57.7; 1.08 / 1.06
     - 95.8 / 112, 99.6 / 101; 0.855 / 0.990
   * - fan-out 5, ss
     - 128 / 179, 96.2 / 159; 0.715 / 0.605
     - 87.1 / 79.3, 78.7 / 74.0; 1.10 / 1.06
     - 134 / 160, 139 / 141; 0.838 / 0.986
   * - FO4, tt
     - 69.0 / 63.9, 72.5 / 68.5; 1.08 / 1.06
     - 64.2 / 61.7, 68.5 / 66.7; 1.04 / 1.03
     - 75.5 / 81.4, 74.2 / 68.1; 0.927 / 1.09
   * - FO4, ss
     - 108 / 101, 114 / 108; 1.07 / 1.06
     - 101 / 97.4, 108 / 104; 1.04 / 1.03
     - 119 / 131, 117 / 108; 0.911 / 1.09
   * - input capacitance, tt (fF)
     - 6.27 / 3.09, 2.03
     - 10.5 / 12.2, 0.861
     - 6.14 / 4.13, 1.49

Every delay is within the target of 1.1 times the kit cell, the closest being INV_X4's rising edge
into fan-out 5 at ss (87.1 against 79.3 ps, 1.098) and BUF_X4's falling edge in FO4 (1.09 at both
corners). Into the fan-out-5 load INV_X1 is a quarter to a third faster than sg13g2_inv_1, because
it has 1.6 times the kit cell's PMOS width and twice its input capacitance. It is an X1 by its
place in the library, not by the kit's sizing.

Where INV_X1's delay went
-------------------------

The INV_X1 of commit 773db81 had one finger a side (MN0 0.54 um, MP0 0.80 um) on four sites of the
5.04 um row. Its gate contacts sat above and below the Activ, which held the PMOS finger to 0.81 um.
A Metal1 strap joined the two gates across the inner ptap1 and ntap1 strips of the rings, and the Y
strap ran beside it from Metal1 track 1 to track 9, about 3.4 um. In an FO4 chain at tt the cell was
28 % (Y falling) and 29 % (Y rising) slower than sg13g2_inv_1, and into the fan-out-5 load it was
21 % and 23 % slower. We split these ratios into their causes by simulating the extracted netlists
of both cells with one change at a time.

How the figures were made
~~~~~~~~~~~~~~~~~~~~~~~~~

Every run was made on 2026-12-20 with ngspice 45, one thread per run (``set num_threads=1`` in the
``.spiceinit`` written by ``meso.characterise.spiceinit()``). The model sections are those that
``meso.characterise.header()`` gives for the corners of ``signoff/meso.limits.toml``:

- tt at 1.2 V and 25 C, with ``mos_tt`` of ``cornerMOSlv.lib`` and ``cornerMOShv.lib``, ``res_typ``,
  ``cap_typ``, ``hbt_typ`` and ``dio_tt``
- ss at 1.08 V and 125 C, with ``mos_ss``, ``res_wcs``, ``cap_wcs``, ``hbt_wcs`` and ``dio_ss``

The netlists are INV_X1 of 773db81 and sg13g2_inv_1, each extracted by ``signoff extract`` (Magic,
capacitance only, six wiring capacitors), and INV_X1 of b6e6b51 as in
``build/extracted/INV_X1.spice``. Two benches were used:

- FO4: a 125 ps ramp drives a chain of four cells, each loaded by the next and by three more copies
  of the cell, with a fifth cell on the last output. The delay of the second stage is taken from 50 %
  of its input to 50 % of its output.
- Fan-out 5: one cell, driven by a ramp of 0.1 ns from 10 to 90 %, loads a grounded capacitor of
  13.9 fF at tt and 13.5 fF at ss (the fan-out-5 loads of ``doc/kit_comparison.rst``), with delay
  taken from 50 % to 50 %.

Both run a 4.2 ns transient with a 0.2 ps step and a largest step of 2 ps. The variants are made as
follows:

- A device is resized by scaling w, ad, as, pd and ps with every diffusion length kept (0.34 um at
  an outer diffusion). At 0.74 and 1.12 um this gives exactly the device lines of sg13g2_inv_1, so
  773db81 at the kit's widths and sg13g2_inv_1 with the wiring of 773db81 are the same netlist, and
  both were simulated to the same delays.
- A wiring group is given the capacitance of sg13g2_inv_1 between the same nets, or removed. The
  groups are A to Y, A to VDD and VSS (input) and Y to VDD and VSS (output). The VDD to VSS capacitor
  has no effect, because the supplies are ideal.
- For the layout variants the GDS of 773db81 was rebuilt by ``python3 -m meso.build INV_X1`` in an
  export of that commit and extracted with Magic 8.3.629 and the kit's technology files
  (``extract no resistance``, ``ext2spice cthresh 0``). The unchanged layout gives the capacitors of
  ``signoff extract`` to the last digit. The strip variant lacks the inner ptap1 and ntap1 strips
  (Activ, pSD and Substrate) and the ring ties beside them. The row variant then has the band from
  1.60 to 2.86 um cut out and everything above it moved down by 1.26 um, with the A and Y pin arms,
  which lay in the band, placed at 1.60 um. Only the wiring capacitors of these layouts were used,
  on the devices of 773db81.
- For unshared drains each finger of b6e6b51 gets at its drain the area and perimeter of its outer
  diffusion. The 0.80 um PMOS fingers follow the resizing rule above.

Results
~~~~~~~

Each ratio is the delay over that of sg13g2_inv_1 on the same bench and edge of Y. Rows two to five
walk from 773db81 towards the kit cell one cause at a time, and the last step, to the kit's widths,
lands on the first row.

.. list-table:: Delay with Y falling / rising (ps) and ratio to sg13g2_inv_1
   :header-rows: 1

   * - netlist
     - FO4, tt
     - ratio
     - fan-out 5, tt
     - ratio
     - FO4, ss
     - ratio
   * - sg13g2_inv_1, as extracted
     - 67.4 / 60.2
     - 1.000 / 1.000
     - 72.2 / 79.7
     - 1.000 / 1.000
     - 106.1 / 95.8
     - 1.000 / 1.000
   * - INV_X1 at 773db81, as extracted
     - 86.2 / 77.8
     - 1.278 / 1.292
     - 87.3 / 98.4
     - 1.209 / 1.234
     - 137.4 / 125.0
     - 1.295 / 1.304
   * - 773db81, inner ring strips removed
     - 85.6 / 77.3
     - 1.270 / 1.283
     - 87.2 / 98.3
     - 1.208 / 1.232
     - 136.4 / 124.1
     - 1.286 / 1.295
   * - 773db81, inner strips removed and row cut to 3.78 um
     - 77.3 / 69.9
     - 1.147 / 1.160
     - 86.2 / 97.0
     - 1.194 / 1.217
     - 122.9 / 111.9
     - 1.159 / 1.168
   * - 773db81 with the wiring of sg13g2_inv_1
     - 71.8 / 64.7
     - 1.066 / 1.074
     - 85.3 / 95.8
     - 1.181 / 1.202
     - 113.9 / 103.5
     - 1.074 / 1.080
   * - 773db81 at the widths of sg13g2_inv_1, own wiring
     - 77.7 / 69.5
     - 1.152 / 1.154
     - 73.7 / 81.5
     - 1.020 / 1.022
     - 122.7 / 111.1
     - 1.157 / 1.159
   * - 773db81, A to Y coupling of sg13g2_inv_1
     - 78.7 / 71.5
     - 1.168 / 1.187
     - 86.4 / 97.2
     - 1.196 / 1.219
     - 125.3 / 114.5
     - 1.181 / 1.195
   * - 773db81, A to rail wiring of sg13g2_inv_1
     - 81.1 / 72.8
     - 1.203 / 1.209
     - 87.3 / 98.4
     - 1.209 / 1.234
     - 129.0 / 116.9
     - 1.216 / 1.220
   * - 773db81, Y to rail wiring of sg13g2_inv_1
     - 84.4 / 76.1
     - 1.252 / 1.263
     - 86.2 / 97.0
     - 1.194 / 1.216
     - 134.4 / 122.1
     - 1.267 / 1.274
   * - 773db81 without wiring
     - 57.9 / 52.0
     - 0.860 / 0.863
     - 83.5 / 93.6
     - 1.156 / 1.174
     - 91.0 / 82.0
     - 0.858 / 0.856
   * - sg13g2_inv_1 without wiring
     - 57.5 / 51.3
     - 0.853 / 0.852
     - 71.0 / 78.2
     - 0.983 / 0.980
     - 89.8 / 80.6
     - 0.846 / 0.841
   * - INV_X1 at b6e6b51, as extracted
     - 71.8 / 64.3
     - 1.066 / 1.068
     - 52.9 / 64.9
     - 0.733 / 0.814
     - 112.7 / 101.2
     - 1.063 / 1.056
   * - b6e6b51, drains not shared
     - 72.8 / 65.3
     - 1.080 / 1.084
     - 53.6 / 65.8
     - 0.742 / 0.825
     - 114.5 / 103.1
     - 1.080 / 1.076
   * - b6e6b51, PMOS fingers 0.80 um
     - 74.1 / 66.7
     - 1.100 / 1.108
     - 52.6 / 69.2
     - 0.729 / 0.869
     - 116.4 / 104.5
     - 1.098 / 1.091
   * - b6e6b51 with the wiring of 773db81
     - 68.4 / 60.8
     - 1.015 / 1.009
     - 53.0 / 65.1
     - 0.734 / 0.816
     - 107.1 / 95.2
     - 1.010 / 0.993

In FO4 the wiring is the larger cause. In order of size, the causes are the taller row, the gate and
drain wiring, the device width and the ring strips under the straps. Along the walk the tt ratio
falls from 1.278 to 1.270 without the inner strips, to 1.147 on the 3.78 um row, to 1.066 with the
rest of the kit's wiring and to 1.000 at the kit's widths, and the rising edge and the ss corner take
nearly the same steps. The row counts most because the A and Y straps run side by side over the
height of the cell. Cutting 1.26 um from them takes their coupling from 0.194 to 0.100 fF (0.072 fF
in the kit cell) and the wiring of A and of Y to the rails down by 0.08 and 0.09 fF. What remains
lies in the way the gate and drain are wired. The gates are joined by a Metal1 strap instead of one
poly line, and the Y strap is a separate line with jogs to the drain columns instead of Metal1 over
the drain contacts. Among the wiring groups the A to Y coupling costs most (8 to 9 % of the FO4
delay), then the input wiring (6 %, which every stage sees four times) and the output wiring (2 %).
The ring strips add only 16 aF on A and 26 aF on Y, under 1 % of delay. Without wiring the two
cells differ by about 1 % in FO4, so device width acts through the fixed wiring that a smaller device
has to drive, and its share depends on the order of the walk. At the kit's widths our wiring costs
15 %, and the widths then cost 11 to 12 %.

Into the fixed fan-out-5 load the device width comes first by far. The narrower devices account for
a ratio of 1.18 to 1.20 out of 1.21 to 1.23, and all the wiring for 2 to 3 %. The redrawn INV_X1 of
b6e6b51 is within 7 % of the kit cell in FO4 and 19 to 27 % faster into the fan-out-5 load. Its two
fingers on a shared drain save 1.3 to 1.5 % of FO4 delay, and the 0.92 um PMOS fingers save 3.1 to
3.7 % of FO4 delay and 6 % of the rising fan-out-5 delay. Its A to rail wiring has grown to 0.87 fF
from 0.48 fF, and with the wiring of 773db81 the same devices come within 1.5 % of the kit cell in
FO4.
