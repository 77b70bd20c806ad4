# patlo

Layout primitives for quiet, microwatt analog circuits on IHP SG13G2, proved on a capless LDO
(VIN 2.7 to 3.6 V, 1.2 V out from a 0.6 V reference pin, 0 to 2 mA, 20 to 100 pF, 12 uA).
The plan is the architecture document (patlo: architecture); the specification is the locked
`signoff/ldo.limits.toml`; what is not met or not built stands in `signoff/pending`.

## On a fresh machine

    make all     # sets up .venv, builds every cell that exists, runs signoff run signoff/ldo.toml
    make test    # the same set-up, make gds, the size sweep, ring and MIM checks, unit tests, analysis at tt, signoff run, rule measure, prints signoff/pending

`.ci/run` installs what the machine lacks (apt: make, patch, python3-venv; pip: the package and
pytest into `.venv`) and calls `make test`.

## Tools the project needs

| tool | for |
|---|---|
| `signoff` | the project's sign-off (`signoff help`). Its last line is the verdict: only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means all that fails is listed in `signoff/pending` |
| Python 3.11 or newer | the package and its tests (`tomllib`) |
| KLayout (Python module `klayout`, from pip), Magic, Netgen, ngspice | drawing, and signoff's DRC, LVS and extraction |
| the IHP SG13G2 kit under `$PDK_ROOT` (`ihp-sg13g2`) | PCells, rule values, current densities, layers, models |

## Commands

    patlo tile pair --dev sg13_hv_nmos --w 4 --l 1 --units 8 --pattern ABBA/BAAB --dummies 1 --ring ptap
    patlo tile array --dev rhigh --units 12 --pattern ABBBBA --dummies 2
    patlo tile mirror --dev sg13_hv_nmos --w 2 --l 2 --ratio 1:4 --dummies 1 --ring ptap
    patlo check rings build/gds/CELL.gds --cell CELL
    patlo check rules build/gds/CELL.gds --cell CELL [--json]   # LU.b and the space beside wide metal
    patlo check mim build/gds/A.gds build/gds/B.gds [--each]   # MIM of the cells as one chip, against MIM.gR
    patlo build ldo --spec specs/ldo_ssr.yaml      # writes cells/ldo.spice, cells/ldo_nofollower.spice
    patlo build ldo --spec specs/ldo_ssr.yaml --layout --spice-dir build/cells   # and build/gds/ldo.gds
    patlo build part --spec specs/ldo_ssr.yaml --part pass_array   # one part of the LDO as a tile cell
    patlo analyse ldo --spec specs/ldo_ssr.yaml    # hand analysis beside ngspice, per corner (--corner tt)
    patlo analyse ldo --spec specs/ldo_ssr.yaml --corner tt --attempt specs/ldo_ssr_detector.yaml   # and an attempt's load-step dip (repeatable)
    signoff sim signoff/ldo.toml loadreg --schematic --corner ss_hot   # one bench on the schematic
    signoff sim signoff/ldo.toml noise --schematic --at iload=0,2m --at cload=20p   # a bench no row reads
    signoff run signoff/ldo.toml --only spec       # every row on the schematic at the seven corners

`tile` writes `build/gds/NAME.gds`, `build/gds/NAME.json` (the placement description) and
`cells/NAME.spice` (or the folders `--gds-dir`, `--spice-dir` name), and prints `name = value`:
width, height, area and the centroid error of each device in um. An array of rhigh or rppd
without `--w/--l` uses 0.5 x 50 um units (100 squares), and an array of cap_cmim 20 x 20 um
units. An array gets a ptap ring unless `--ring` names another kind. A cap_cmim array takes no
ring, since its plates do not reach the substrate.

Units stand in rows, and their wires run in the channels between rows, each net on a track of
its own that reaches a trunk right of the array where the net is a port or spans channels.
Tracks whose spans do not overlap share a row of the channel, left edge first, which keeps a
long resistor string's channels low. In a MOS or resistor array the units leave on Metal1
stubs to Metal2 tracks and Metal3 trunks, where the ports are labelled. In a cap_cmim array the
bottom plate (minus, Metal5) drops on a Metal5 stub to a Metal4 track and a Metal5 trunk, and
the top plate (plus, TopMetal1) rises through TopVia2 on a TopMetal2 stub to a TopMetal1 track
and a TopMetal2 trunk, where each port is labelled. The plates stand at the wide-line space of
their Metal5 (0.6 um for 20 um plates).

`build part` tiles one part of the LDO, such as `pass_array` or `follower`, from its design point
with its nets' currents, into `build/gds/PART.gds` and `cells/PART.spice`, and prints the same
figures. `make gds` draws the LDO's sixteen parts as eight cells, then prints each cell's area
and their sum beside the specification's area row (`python -m patlo.ldo.area`):

| cell | parts | kind |
|---|---|---|
| pass_array, follower, vg_discharge, bias_r | one each | array |
| vg_filter | 368 rhigh strips of `vg_filter_r` under the 42 MIM plates of `vg_filter_c` | stack |
| miller_divider | the 48 rppd strips of `divider` under the 20 plates of `miller_cap` | stack |
| bias | bias_p, bias_n, startup_p, startup_n | row |
| ea | ea_pair, ea_load_a, ea_load_b, ea_top | row |

A stack is a resistor or MOS array with a MIM array centred over it; each net of both is joined
on Metal4 from trunk to trunk across the middle of a MIM row, and its outline is the union of
the two. A row is two arrays or more side by side, each in its own ring and a well space
(NW.b1) apart; each net that two of them share runs on a Metal4 bar in a channel above them,
dropping by Via3 onto its trunk in every array. The row's ports are the nets that the rest of
the LDO or its pins use, and its other labels are taken off. `bias_r` is kept out of the bias
row, since its 50 um strips would set the row's height. `patlo build part --part miller_pass`
builds the Miller plates over the pass array for the area study alone (doc/analysis.md). Metal
widths and cut counts follow each net's
current and the kit's DCCURRENTDENSITY: for the 2 mA nets of `pass_array` and `follower`, 1.0 um
Metal2 tracks, 1.02 um Metal3 trunks with six Via2 cuts at each junction, and one Via1 cut a unit.

Every tile that `tile` or `build part` accepts is meant to pass DRC and LVS; the size sweep
(`make sweep`) and the random probe (`make probe-tiles`) test that. What the tiler cannot draw
clean is refused with one line on stderr and exit 2, before any file is written:

| refused | why |
|---|---|
| a width or length under the PCell's Wmin or Lmin, or off the 5 nm grid | the PCell draws it broken |
| a width or length over 1,000 um | the largest unit the sweep covers |
| a MOS or resistor tile without one ring of its body's kind (ptap: sg13_hv_nmos, rhigh, rppd; ntap: sg13_hv_pmos) | the body would have no tie |
| a MOS diffusion over 20 um from the ring | the latch-up rules LU.a and LU.b; the ring is the tile's one tie |
| over 16,384 slots, units and dummies together | |
| a cap_cmim unit under the PCell's 1.14 um, with an area outside the 1.3 to 5,625 um2 of MIM.f and MIM.g, or whose top plate cannot hold a TopVia2 cut with its enclosure (under 2.4 um a side) | the PCell or the rules |
| a cap_cmim array with a ring, mixed with other devices, or of units of more than one size | |
| a cap_cmim array with more than one net on both top and bottom plates | the array joins one such net (a dummy's rail) |
| two nets that the channels cannot keep apart by the metal rules | the tiler checks its own wires before writing |

A command writes every file it makes, or none. Its figures are printed first, so that a closed
standard output stops it before anything is written, and each file goes to a temporary name
beside its place until all of them can stand. An output folder that cannot be made, a file name
too long for the file system or a folder where a file must go is refused with one line and exit
2, and any folder made on the way is removed again. Written files follow the umask. A tile or
part does not replace a SPICE view that another kind of command wrote, as its first line
(`generated by:`) tells: `tile pair --name ldo` is refused beside `cells/ldo.spice`, while the
same kind of command replaces its own view. `analyse`, stopped by SIGINT or SIGTERM, kills its
ngspice runs, removes its temporary run folder and exits with 128 and the signal's number, also
when the signal lands while ngspice is being started. An ngspice run still going after two hours
is killed and fails the analysis with one line.

The design point of `--spec` is checked whole before anything is built, written or simulated,
and a fault is refused with one line naming the field (`spec.ea_pair: needs w`):

| refused | example |
|---|---|
| a key that is unknown or given twice | `dumies: 3` in a part; `pass_array` on two lines |
| a missing or mistyped field | no `name`; `ratio: 4` for a mirror; `w: yes` |
| a device that does not fit the part | `dev: sg13_hv_nmos` for the pass array |
| a size the tiler would refuse | `w: 10.0001` (off the grid), `w: 1000.005`, under the PCell's Wmin or Lmin |
| pattern letters the part does not join | `pattern: AB` for the pass array, whose one device is A |
| a compensation other than `miller` (the default) or `cascode`, or the cascode's parts without it | `compensation: cascod`; `ea_cascode` with no `compensation: cascode`; bias_p without its D unit under it |
| part of the detector's or the adaptive bias's parts without the rest | `detector_n` with no `detector_sink` |
| a detector whose threshold does not exceed the current its mirror PD passes at rest | `detector_sink` with one B unit against one A unit |
| an adaptive sense of another length than the pass unit | `adaptive_sense: {..., l: 0.5}` |

With `compensation: cascode` the Miller capacitor ends on the source VC of a cascode in the EA's
output sink, in place of the pass gate: the parts `ea_cascode` (the cascode) and `cascode_bias`
(A, a diode making its gate VCN; B, gate capacitance on VCN) join the EA's row, and bias_p's D
units feed VCN. specs/ldo_ssr_cascode.yaml is such a design point, attempt 1 on the undershoot
row, measured and not kept (doc/analysis.md, Undershoot attempts).

Two more optional sets of parts follow the same rule, all of a set or none:

| set | parts | cell | in |
|---|---|---|---|
| class-B detector (attempt 2) | `detector_cap` (coupling plates from VOUT, A down and B up), `detector_n` and `detector_p` (common gates, mirrors, outputs onto VGP), `detector_sink` (on NB: bias, thresholds, VBD's diodes), `detector_source` (on PB: bias, VBU's diodes, PU's keeper) | `detector_n`, `detector_p`, `detector_source` in the bias cell; `detector_plates`, the plates over `detector_sink` | specs/ldo_ssr_detector.yaml |
| adaptive bias (attempt 3) | `adaptive_sense` (a pass unit's copy on VGP), `adaptive_n` and `adaptive_p` (mirrors into TAIL) | the EA cell | specs/ldo_ssr_adaptive.yaml |

The letters of each part are listed in its design point's comments. Both were measured and not
kept (doc/analysis.md, Undershoot attempts). The floorplan places `detector_plates` at the end of
the upper shelf where the design point has it.

From Python:

    import patlo
    d = patlo.Pair("sg13_hv_nmos", 4, 1, 8, "ABBA/BAAB", dummies=1, ring="ptap")
    m = patlo.Mirror("sg13_hv_nmos", 2, 2, ratio=(1, 4), dummies=1, ring="ptap")
    r = patlo.UnitArray("rhigh", 12, "ABBBBA", 2, ring="ptap", w=0.5, l=50)
    g = patlo.GuardRing("ptap", r, net="VSS")
    placed = patlo.Tiler().place(d)          # klayout.db cell; placed.write("pair.gds")
    spice = patlo.netlist(d)

The primitives refuse a unit parameter that the kind does not take (MOS w, l, ng; resistors w,
l, b; cap_cmim w, l) and `m`, since units are repeated as instances. Every net, rail and port
must be a SPICE node name (a letter or _, then letters, digits and _), no two may differ only in
case, and none may take the name of a resistor string's inner node (`ra_1`). A ring's spacing
and width lie between the kit's least (0.34 and 0.3 um) and the latch-up distance of 20 um
(LU.a for ntap, LU.b for ptap); the ring is the tile's one tie. The slot count is checked before
any pattern is expanded, so `Pair(..., 10**9, "ABBA/BAAB")` is refused at once.

## The LDO's layout

`patlo build ldo --layout` places the eight cells of `make gds` (patlo/ldo/floorplan.py) and
wires them into `build/gds/ldo.gds`, whose netlist is the one `patlo build ldo` writes. The
cells stand in two shelves about one routing channel. Below it, their tops level with its lower
edge, are the Miller plates over the divider, the filter, the bias resistor, the filter's
discharge diode, the follower and the pass array at the far right; above it the EA, its pair at
the far left, and the bias core. This split has the least outline of the 128 that keep the EA
and the pass array apart (tests compare it with every split). Beside the filter, the diode's
VG_F drop would meet the bias cell's VIN drop on Metal3, so it stands by the follower. Cells stand 3.6 um (twice NW.b1) apart.

Each net that two cells share runs on its own Metal4 bar in the channel, the widest current
lowest. Every cell's trunk of that net is drawn on to the bar, Metal3 where the cell has one,
else its MIM trunk on Metal5 or TopMetal2 through pads, and joined to the bar by cuts counted
for the net's current. VIN, VMID and VOUT carry 2 mA, so each of their drops has five Via3
cuts at the kit's 0.4 mA a cut, and their bars are 1.93 um wide, to hold the five in a column
under the narrowest trunk (the kit's 2 mA/um on Metal4 asks 1.0 um); the other bars are the
least, 0.29 um. The pins VIN, VSS,
VREF, VOUT and VSENSE are labelled on a Metal3 trunk each, and no other label is kept. The
cells' own rings are the only substrate and well ties; `make check-rings` holds every ring of
the LDO to its units, and a ring on a net that is no pin (VMID, TAIL) to reaching no label.

Four faults live in the layout, each a patch under tests/cases/faults that signoff applies to its
copy before `make gds` (`signoff run signoff/ldo.toml --only faults`); the outcomes are those of
signoff's faults check in CI:

| fault | what the patch plants | must fail | outcome |
|---|---|---|---|
| filter_short | the filter's VG_F trunk dropped onto the VIN bar too, a strap across the rhigh string | psrr_1k | caught: 31.8 to 35.3 dB at 2 mA, 100 pF |
| miller_open | the plates' VOUT side on a net of its own in the description, so netlist and layout agree and lvs passes | phase_margin | caught: -20.8 to -15.6 deg at 0 A, 100 pF; no 0 dB crossing at tt and at sf, 0 A |
| swapped_input_pair | the VFB bar on the EA's VREF trunk and the VREF pin on its VFB trunk | lvs | caught |
| half_pass_array | 20 pass units in place of 40, in the layout and the netlist | load_regulation | survives: +3.37 mV at ss_hot (`ldo:faults:half_pass_array`) |

The outline is 400.70 x 263.34 um, 105,520 um2, 1.73 times the sum of the cells, because the
lower shelf is as tall as the filter. signoff's drc, lvs (815 devices) and pex pass on it, and
every row of the specification passes on its extracted netlist at the seven corners
(doc/analysis.md, [E], beside the schematic's figures). The stretch rows undershoot (610.5 mV)
and area miss, and so does the project's own row release_peak (1.794 V against 1.32 V), which
is listed in `signoff/pending`.
signoff simulates the extracted netlist with KLU (`[spice] options` in signoff/ldo.toml): its
coupling capacitors fill the matrix, and Sparse 1.3 took 24 s for one .op that KLU solves in
1.5 s.

## Rule measurement

`patlo check rules` measures two kinds of the kit's rules on a cell of a GDS file by a method of
its own, beside the kit's deck that signoff runs. The rule values are read from the kit's rule
file by name, and a value that differs from the one the specification states fails the check
with one line.

| rule | values in the kit's rule file | limit |
|---|---|---|
| LU.b | LU_b | every part of an N+ area within 20 um of a substrate tie |
| M1.e | M1_e, M1_e_w, M1_e_cr | 0.22 um beside a Metal1 line wider than 0.3 um, over a run longer than 1 um |
| M1.f | M1_f, M1_f_w, M1_f_cr | 0.6 um where the width and the run both pass 10 um |
| M2.e to M5.e | Mn_e, Mn_e_w, Mn_e_cr | 0.24 um beside a line wider than 0.39 um, over a run longer than 1 um |
| M2.f to M5.f | Mn_f, Mn_f_w, Mn_f_cr | 0.6 um where the width and the run both pass 10 um |
| TM2.bR | TM2_bR, TM2_bR_w, TM2_bR_cr | 5 um beside a TopMetal2 line wider than 5 um, over a run longer than 50 um |

An N+ area is Activ outside pSD and outside NWell, and a substrate tie is Activ under pSD
outside NWell that holds a contact. The ties are grown by a radius until they cover every N+
area, and the least such radius is found by bisection in database units (1 nm). Growing uses a
256-sided polygon inside the circle, exact along a straight tie edge, so a distance set by a
tie's corner is bounded within about 3 nm. A figure inside that band about the limit fails as
undecided (listed in `tests/misses.txt`). The largest distance is printed with the N+ point
that lies farthest from every tie.

The space check reads the merged metal of each layer as horizontal and vertical edges, and a
layer with any other edge fails. For every edge it takes the nearest facing metal out to the
limit plus 1 um. A stretch of that gap counts when the metal behind either edge is deeper than
the width figure along it and the stretch is longer than the run figure. The least space of each
rule is printed with the middle of its gap, or `none` where no stretch lies within the search
distance.

The output is `name = value` lines (`lu_b_um`, `lu_b_at`, `space_m2_e_um`, `space_m2_e_at`, and
so on), or one JSON object with `--json`. A failed rule exits 1 with one line on stderr, which
names each rule broken and where.

`make check-rules` measures every tile cell of `make gds` and `make sweep` in one table and sets
each beside the rules of the same names that the kit's deck reported for it in signoff's last
runs. A cell that fails, or on which the deck disagrees, fails the target unless
`signoff/pending` holds a row `patlo:rules:CELL` with the reason, and a row whose cell passes
and agrees fails it too. The kit's deck reports LU.b only for an N+ area no part of which lies
near a tie, so for LU.b this measure stands in (`patlo:check:lu_b` in `signoff/pending`).

`patlo check rules` on the LDO's cells of `make gds` gave these figures (`none`: no N+ area
outside NWell, or no wide-line stretch within the search distance); the CI run of each commit
prints the whole table with the sweep's cells.

| cell | LU.b, largest distance | least space beside a wide line |
|---|---|---|
| pass_array | none | 0.285 um on Metal2 (M2.e) |
| follower | 6.950 um | 0.285 um on Metal2 (M2.e) |
| bias | 7.020 um | none |
| ea | 9.770 um | none |
| vg_filter, miller_divider | none | 0.600 um between Metal5 plates (M5.e and M5.f) |
| bias_r | none | none |

## Passive values after extraction

`make passives` simulates, at tt, the netlists that signoff extracts from `vg_filter` and
`miller_divider`, and sets each unit's value beside a hand value from the kit's
model files. A resistor's hand value is its sheet resistance over its effective width with its
two end resistances. The kit offsets the width twice, once in the subcircuit (`weff`) and once
more in the r3_cmc model card (`xw`), and both offsets are read from the model files: rhigh
w - 0.04 - 0.04 um, rppd w + 0.006 + 0.006 um. A MIM unit's hand value is its area and edge
capacitance. The filter's corner is set beside the one the analysis uses at tt
(doc/runs/analyse-ldo.txt). A resistor strip outside 0.97 to 1.03 of its hand value, a MIM unit
outside 0.95 to 1.10, or the corner outside 0.90 to 1.10 fails the target. From the extracted
netlists of the CI run of commit e8b173d:

| figure | extracted | reference | ratio |
|---|---|---|---|
| rhigh strip, 0.5 x 50 um (368 in series) | 162.2 kOhm | 162.2 kOhm | 1.000 |
| MIM unit of the filter, 20 x 20 um (42 in parallel) | 624.2 fF | 603.2 fF | 1.035 |
| MIM unit of the Miller capacitor (20 in parallel) | 608.1 fF | 603.2 fF | 1.008 |
| rppd strip, 0.5 x 50 um (24 in series) | 25.53 kOhm | 25.53 kOhm | 1.000 |
| filter corner, VIN to VG_F | 101.7 Hz | 105.4 Hz (analysis) | 0.964 |

The filter's MIM unit carries its share of the 2,685 fF of wiring that signoff extracts in the
cell, and of the rhigh string's own capacitance to its body (2.3 % of a unit on the schematic).
One strip of each resistor kind, simulated alone with the kit's models, is within 0.2 % of its
hand value (tests/test_passives.py).

## MIM per chip

The kit's rule MIM.gR recommends at most 174,800 um2 of MIM on a chip. signoff's drc merges every
cell of one run into one layout, so its MIM.gR sums cells that never share a chip
(`patlo:check:mim_total_area` in `signoff/pending`). `patlo check mim` stands in: it measures
the merged MIM of each cell given and sets their sum, as one block, against the value in the
kit's rule file, or with `--each` every cell alone. `make check-mim` judges the LDO's layout, the sum
of its eight cells, and every tile cell of `make gds` and `make sweep` alone.

| block | MIM (CI run of 85f09a1) |
|---|---|
| ldo's layout: vg_filter (42 plates of 20 x 20 um) and miller_divider (20 plates) | 24,800 um2 (16,800 and 8,000) |
| the sweep's largest cell alone, array_cmim_filter | 16,800 um2 |

## Make targets

| target | does |
|---|---|
| `make gds` | tiles the cells into `build/gds`, the LDO's eight from `specs/ldo_ssr.yaml`, and prints their areas and sum beside the area row (GDS is never committed) |
| `make sweep` | tiles the cases of `tests/cases/sweep.txt` into `build/sweep`, then `signoff run signoff/sweep.toml --only drc,lvs`, and prints the table of cases |
| `make views` | rewrites the committed `cells/*.spice`, the LDO's with `patlo build ldo` |
| `make views-ldo` | `patlo build ldo` alone (`cells/ldo.spice`, `cells/ldo_nofollower.spice`) |
| `make check-rings` | `patlo check rings` on every tile cell |
| `make check-mim` | `patlo check mim` on the LDO's parts as one block and on every tile cell of `make gds` and `make sweep` alone |
| `make passives` | the extracted values of `vg_filter` and `miller_divider` beside hand values from the kit's sheet and area figures, and the filter's corner beside the analysis; after `make signoff` in `make test` |
| `make check-rules` | `patlo check rules` on every tile cell of `make gds` and `make sweep`, beside the kit deck's verdict from signoff's last reports; run after `make signoff` in `make test` |
| `make unit` | pytest in `tests/`; listed misses are in `tests/misses.txt` |
| `make analyse` | `patlo analyse ldo` at all seven corners, with the three attempts' dips at tt (doc/analysis.md); `make analyse-tt` at tt, as in `make test` |
| `make signoff` | `signoff run signoff/ldo.toml` |
| `make bench-tiler` | time per unit to tile 256, 1,024 and 4,096 units (doc/ci-time.md) |
| `make bench-rules` | time per unit of `patlo check rules` on the same arrays (doc/ci-time.md) |
| `make probe-tiles` | 150 random tiles (seed 1) judged by signoff's drc and lvs; a score, not in CI |
| `make attempt` | the undershoot attempt `ATTEMPT` (default `specs/ldo_ssr_cascode.yaml`; also `specs/ldo_ssr_detector.yaml`, `specs/ldo_ssr_adaptive.yaml`) beside the design point on the schematic: every bench at the seven corners with the 40 mismatch samples, the shorted filter resistor and the open Miller capacitor at each corner, and whether the attempt is kept; not in CI (doc/runs/attempt-NAME.txt) |
| `make crossings` | `op` and `startup` at the corner crossings outside the seven corners, once, not in CI (doc/runs/crossings.txt) |
| `make drc`, `make lvs`, `make pex` | `make gds`, then `signoff run signoff/ldo.toml --only` that check, on the LDO and its cells |
| `make sim` | `make gds`, then `signoff sim` of every bench at tt on the extracted LDO, with all that each prints |
| `make corners` | `make gds`, then every row at the seven corners (`signoff run --only spec`) |
| `make mc ldo release` | not built yet: each prints so and exits 1 (signoff/pending) |

## Layout

    patlo/      placement.py patterns.py primitives.py netlist.py kit.py metal.py checks.py rules.py reports.py sweep.py cli.py
    patlo/tiler/  units.py (PCell units, gate contacts) routing.py (channels, cuts, space check) channel.py (trunks dropped onto Metal4 bars) mim.py (MIM arrays) rings.py draw.py
    patlo/ldo/  design.py (spec -> description tree, parts, stacks and rows) floorplan.py analysis.py (hand analysis) sim.py (own ngspice runs) passives.py area.py attempt.py (an attempt beside the design point)
    specs/      ldo_ssr.yaml, the LDO's design point; ldo_ssr_cascode.yaml, ldo_ssr_detector.yaml and
                ldo_ssr_adaptive.yaml, undershoot attempts 1 to 3 (none kept)
    cells/      generated SPICE views, each headed with the command that made it
    signoff/    ldo.toml ldo.limits.toml (locked) sweep.toml (the size sweep) pending
    tests/      unit tests, misses.txt, bench_tiler.py, bench_rules.py, probe_tiles.py; cases/ (inputs written here: sweep.txt, faults/*.patch, the deliberate test bugs, specs/*.yaml, detector_standin.sp)
    benches/    ngspice decks op, lstb, psrr, psrr_tran, linereg, loadreg, step, startup, noise (README.md)
    doc/        design_review.rst (findings of the reviews and what covers each), ci-time.md,
                analysis.md (hand analysis, corner budgets, crossings), runs/ (generated figures)
