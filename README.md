# hosprim

hosprim draws matched layout primitives for the SKY130 1.8 V devices `nfet_01v8` and
`pfet_01v8`. Each primitive computes its geometry in Python from a table of SKY130 layout
rules (`hosprim/rules.py`), fills a Jinja2 SPICE template for its schematic, writes a Magic
Tcl script that paints the cell, and runs Magic to write the `.mag` and GDS. The devices are
painted by hosprim rather than by the kit's device generators, because a common-centroid
pattern shares diffusion between its devices. The cell is then judged by `signoff`.

The library is proven on `pulsedrv`, the pulsed sustaining driver of a 32 kHz MEMS
timekeeping resonator, after "Design of Ultra-Low Power Pulse-Driven MEMS Oscillator"
(Section III). Its specification is `signoff/pulsedrv.limits.toml`, a locked copy that is
never edited. So far the comparator's input pair with its guard ring, the comparator's load
mirror and the bias mirror are built, and the bias reference, the comparator and its
low-pass reference are schematics. Everything else of the driver is listed in
`signoff/pending`.

## Running it

You need the machine's EDA tools (Magic, Netgen, ngspice, KLayout), the sky130A kit under
`$PDK_ROOT`, and the `signoff` command. To set up and build every layout and netlist into
`build/`:

```sh
python3 -m pip install -e . && make
```

To set up and run the tests, the ring and symmetry checks and the project's sign-off:

```sh
python3 -m pip install -e ".[test]" && make test
```

`make test` runs pytest, the ring check, the symmetry check, the model against ngspice at
four values of R_SW (`make model-check`), the resonator's start state (`make start-check`),
the low-pass reference with its samples at the peaks at the six corners (`make lp-check`)
and `signoff run signoff/pulsedrv.toml`, and then prints `signoff/pending`. CI runs the same
through `.ci/run`.

## Sign-off

`signoff` is a tool that the project needs and does not contain. It runs the kit's DRC,
netgen LVS and Magic extraction on every listed cell, simulates the specification's rows
and plants the faults of `signoff/pulsedrv.toml` in a copy of the project. Only a run
whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed stands in `signoff/pending` with its reason, which is the state of the
project today.

## Commands

| command | does |
|---|---|
| `hosprim pair` | draws two matched devices in rows of fingers following a pattern, with dummies at every row end and body taps, checks the cell with signoff, and exits 1 unless the extracted wiring of A and B is equal within 2% |
| `hosprim mirror` | draws a current mirror as equal unit devices in a common-centroid arrangement computed from the ratio, with dummies at every row end and body taps, and checks the cell with signoff |
| `hosprim ring` | draws a closed, contacted ptap or ntap guard ring around an existing cell, as a new cell that holds it |
| `hosprim check-rings DEFINITION GDS` | fails unless every instance that the block definition marks is enclosed by a closed, contacted ring of its kind |
| `hosprim symmetry NETLIST` | compares the extracted wiring capacitance of GA with GB and DA with DB (2% tolerance) |
| `hosprim model values` | prints the resonator's derived values and checks the step from equation (2) to (3) |
| `hosprim model sweep-rsw` | V_OSC and E_SUP against R_SW from equations (4) to (10), as a table, CSV and PNG; with `--spice`, also in ngspice with ideal switches, compared within 10% |
| `hosprim model start-check` | runs the resonator's start state with both switches held open |
| `hosprim model resonator -o FILE` | writes the resonator test load with its start-state source (`benches/lib/resonator.sp`) |
| `hosprim chain summary FOLDER` | the reference error's mean, sigma and systematic plus 3 sigma, the time constant and the delays over the Monte Carlo runs of the chain bench, against 2 mV and 0.77 to 2 ms; exits 1 on a miss (a sample without a steady value or without figures counts as one) and 2 when a run or its log is missing |
| `hosprim chain centre WAVE --period T --mid V --half V` | the error of each switch pulse's centre from a quarter period after the OSC_IN crossing before it (falling for `top`, rising for `bot`) in percent of the period, read from a `wrdata` file written with `wr_singlescale` and `wr_vecnames`. It prints each output's worst and mean error, their skew and `centre_err_pct`, and exits 2 on a bad file or an output without pulses |
| `hosprim chain edges [WAVE]` | the clk_edges bench's post script: the CLK rises and falls in every period of the input after the first two (the cell's start from its operating point), each period from one rising input crossing to the next (its falls from the falling crossing inside it to the next), printing each period, the least and most rises and falls, `periods_bad` (the periods that are not one rise and one fall with the fall before the next period's rise, which must come) and the delays; WAVE defaults to `wave.txt` in `$SIGNOFF_DIR`, and a missing or garbled file exits 2 |
| `hosprim chain edges-check FOLDER` | every run of `signoff sim ... clk_edges --out FOLDER` as a table; exits 1 when a run has a period that is not one rise and one fall in order, and 2 when a run's post.log is missing or lacks a figure |
| `hosprim dll post [WAVE]` | the pulse timing bench's post script: each pulse centre of the 40-cycle record against its OSC_DRV peak (the midpoint of the two mean-level crossings around it), printing `centre_err_pct`, `skew_pct`, each output's worst and mean error, the peaks without a pulse, the extra pulses, `ref_err_mv`, each control's mean and step per period, `lock_cycles`, `clk_unfallen` (the periods in which CLK did not fall) and `sec_per_period` (from the run's log, or `--log`); WAVE defaults to `wave.txt` in `$SIGNOFF_DIR`, and a missing or garbled file or log exits 2 |
| `hosprim dll check FOLDER` | each corner's dll run from `signoff sim ... dll --out FOLDER` against 3% of T and the CLK check, with `lock_cycles`, the seconds per period and the charges per cycle against 243 fC for the loop and 167 fC for the comparator cell; exits 1 when a corner misses, and 2 when a corner's run cannot be read |
| `hosprim dll side WAVE` | the side-check bench's record: the cycle from which both pulses hold their own peaks, each pulse's mean error over the last 10 cycles, whether a pulse rests at the wrong extreme, the cycles in which a loop walked and the final controls; exits 1 on a miss and 2 on a missing or garbled file |
| `hosprim dll slope FOLDER` | each opened loop's controlled delay against its control from `make dll-open` (`signoff sim ... dll_open --at vc=... --out FOLDER`), with the delay per volt at the low end, the middle and the high end of the range and the largest over the least; `--plot FILE` draws the delays; exits 1 when the factor exceeds 1.15 or a control gave no E0 in the measured period, and 2 when a run cannot be read |

The comparator's input pair is drawn with:

```sh
hosprim pair --dev nfet_01v8 --w 4 --l 2 --nf 4 --pattern ABBA/BAAB --dummies 1 -o build/zc_pair
hosprim ring --around build/zc_pair --kind ptap -o build/zc_pair_gr
```

`--w` is the width of one finger and `--nf` the fingers of each device, so this pair has
16 um per device. `--pattern` gives one row per `/`, and over all rows there must be exactly `--nf` A
fingers and `--nf` B fingers. A diffusion shared by an A and a B finger is always the
common source, and a row such as `ABBABAAB`, in which an A/B boundary would fall on a drain,
is drawn with a diffusion break there (see Pair layout). The name of the output folder is the
cell name.

The bias mirror is drawn with:

```sh
hosprim mirror --dev pfet_01v8 --ratio 1:4 --l 4 -o build/bias_mirror
```

`--ratio` gives the unit count of the diode first and then of each output, and is not
reduced, so `2:2` is two diode units and two output units and `1:4:2` has two outputs.
`--w` is the width of one unit (default 1 um), and every unit is one finger. `--rows`
(default 1) spreads the units over that many rows.

Each command prints its progress and the last line of its signoff run, and exits with 1
when signoff fails. `hosprim pair` then compares the extracted wiring of GA with GB and of DA
with DB, as `hosprim symmetry` does, and also exits with 1, after printing the figures, when
either pair differs by more than 2%. The cell stays in the output folder in both cases.
`--allow-unequal` makes such a pair exit with 0; the Makefile never passes it. `--no-signoff`
draws the cell without checking it. Bad input (an
unknown device, a kit that is not installed, a size under the kit's minimum or off the
5 nm grid, a pattern whose letters do not match `--nf`, negative dummies, a ratio that is
not two or more whole counts of 1 or more, `--rows` that cannot hold the units, `--around`
a folder without a cell) gives a one-line message and exit code 2, and leaves an earlier
output folder as it was. The output folder holds:

| file | contents |
|---|---|
| `CELL.gds`, `CELL.mag` | the layout, written by Magic |
| `CELL.tcl`, `magic.log` | the Magic script that painted it, and its log |
| `CELL.spice` | the schematic from the template |
| `CELL.png` | a picture of the layout, drawn by KLayout with the kit's layer colours |
| `cell.json` | ports, port labels, bounding box and body kind, which `hosprim ring` reads |
| `signoff/CELL.toml`, `signoff.log` | the configuration of the cell's own DRC, LVS and extraction, and the run's output |

### Pair layout

The fingers run vertically, with the gate contacts on one side of each row and the source
and drain straps on the other. Odd rows are flipped, so the gate sides of two rows face
each other. Every row has its own metal2 rails for GA and GB on the gate side and for S, DA
and DB on the other side. Even rows order the rails A first and odd rows B first, and the
trunks in metal1 carry the A nets on the left and the B nets on the right at mirrored
distances. Dummy gates and their outer diffusions are tied to the body taps in li. The body
taps are two columns, one at each side of the rows, joined by metal2 buses above and below
the array. Where the middle of a row lies more than 14 um from the columns, contacted tap
strips also join them along the bottom and top of the array, as in the mirror, because the
kit's DRC wants every diffusion within 15 um of a tap of the other kind (LU.2, LU.3). Drawn
without them, a row of sixteen fingers at L of 4 um (`ABBAABBAABBAABBA`, about 78 um long)
failed LU.2 at eleven places.

A pattern that a turn of 180 degrees with A and B exchanged maps onto itself, such as the
example `ABBA/BAAB`, is drawn with that symmetry, so its extracted wiring is equal for GA
and GB and for DA and DB. Every other pattern, every odd row count among them, is drawn
balanced instead:

- Every gate stub and every drain stub runs on to the outermost rail of its side, with its
  via on the rail of its own net, so that a stub is as long for B as for A.
- The trunks of DA and DB run over the same height, and so do those of GA and GB, so that
  each trunk lies beside its neighbours for the same length on both sides.
- The body buses run the full length of the rails. The outer drain rail of the bottom row
  then has the bus beside it, as the inner drain rail has the S rail.
- With an odd row count the last row's gate rails face the upper bus, so a body rail runs
  between that row's gate contacts and its inner gate rail, and each of the two gate rails has
  one body neighbour.

The command prints which of the two routings it drew. The wiring of the row-count tests
(`tests/test_cli.py`, w 1, l 0.5, one dummy at each row end), from the extraction of
`hosprim pair` at the commit that added this table:

| rows | pattern | nfet GA / GB (fF) | nfet DA / DB (fF) | pfet GA / GB (fF) | pfet DA / DB (fF) |
|---|---|---|---|---|---|
| 1 | `ABBABAAB` | 5.52 / 5.52 (0.09%) | 5.11 / 5.09 (0.40%) | 5.54 / 5.53 (0.10%) | 5.15 / 5.13 (0.40%) |
| 2 | `ABBA/BAAB` | 5.99 / 5.99 (0.00%) | 7.34 / 7.34 (0.00%) | 6.01 / 6.01 (0.00%) | 7.39 / 7.39 (0.00%) |
| 3 | `ABBA/BAAB/AB` | 10.53 / 10.53 (0.07%) | 11.17 / 11.15 (0.14%) | 10.55 / 10.56 (0.06%) | 11.24 / 11.22 (0.14%) |
| 4 | `ABBA/BAAB/ABBA/BAAB` | 13.41 / 13.41 (0.00%) | 15.52 / 15.52 (0.00%) | 13.44 / 13.44 (0.00%) | 15.63 / 15.63 (0.00%) |

Some patterns give A and B different numbers of drain diffusions or of fingers beside a row
end, and no routing balances that. `ABBA` on one row is the common case: DA has the two outer
drain diffusions and DB the one in the middle, and both A fingers sit beside the row-end
dummies. In the same tests, drawn with w 4 and l 2, it reads GA 7.71 fF against GB 7.53 fF
(2.36%) and DA 6.47 fF against DB 5.38 fF (16.91%), so the command exits with 1. The command
prints a note naming each such difference before it draws, and the wiring check after
signoff then sets the exit status. `ABBABAAB` gives both devices the same on one row.

Where an A/B boundary would fall on a drain, the diffusion is broken at that boundary. The
strip on each side ends 0.265 um beyond its last gate, which holds the contact with its
enclosure and the diffusion's extension beyond the gate, and the next strip starts the kit's
0.27 um diffusion spacing away. A break is 0.80 um from gate to gate, where a shared source
is 0.28 um at L of 0.25 um or more. A dummy gate tied off in its place would be up to
0.02 um narrower for L from 0.205 to 0.235 um, but in the middle of a row its tie needs a
body rail on the gate side, so the break is always drawn. The fewest breaks are drawn, and
of these a set that is its own mirror image wherever the row has one, so that the breaks of a
symmetric row move neither centroid. The command prints each broken row, as in
`row 0: ABBABAAB, diffusion broken as ABBA | BAAB`, and the centroid of each device's gates
from the centre of the array.

### Mirror layout

The mirror is built from equal unit devices of one finger each, and every unit has its gate
on D0. The units are placed on a grid of `--rows` rows in pairs of places that are
point-symmetric about the centre of the array, the pairs nearest the centre first, so that
every net with an even count has its centroid exactly at the centre. A net with an odd
count puts its odd unit in the centre place, or, where the grid has none, in the pair
nearest the centre, shared with another odd unit or with the spare place. The rows must
be equal, with at most one spare place, which takes a dummy gate. The command prints the
arrangement and the offset of each net's centroid from the centre in um:

| ratio | rows | arrangement (A is D0, B is D1, C is D2) | drawn, between the row-end dummies (d is a dummy gate) |
|---|---|---|---|
| 1:4 | 1 | `B B A B B` | `B B d A d B B` |
| 2:2 | 1 | `B A A B` | `B A A B` |
| 1:4:2 | 1 | `C B B A B B C` | `C B B d A d B B C` |
| 1:8 | 2 | row 0 `B B A B B`, row 1 `B B d B B` | row 0 `B B d A d B B`, row 1 `B B d d d B B` |

The units of a row share one diffusion strip. Along a run of units the fingers alternate
in orientation, and the orientation of each run is chosen so that two neighbours of
different drain nets share a source. Where no orientation can do that, as on both sides
of the single A in `B B A B B`, a dummy gate is inserted between them rather than a
diffusion break, so the poly keeps an even pitch and every unit keeps its neighbours in
diffusion. The dummy gates go in at mirror-symmetric gaps, which are the same for a row
and its point-symmetric partner, so they move no centroid, and the fewest that work are
used. Sources are preferred at the row ends and beside dummy gates. Two different
drains never face each other across one dummy gate.

The rows are placed and flipped as in the pair. Each row has a D0 rail on its gate side,
and a B rail outside it when the row holds dummy gates, and rails for S, D0 and every
output on the other side. The metal1 trunks carry S at both sides of the array, D0 and
the even outputs on the left and the odd outputs on the right. The D0 trunk joins the
gate rails to the diode's drain rails, and the B rails end on the tap columns. Dummy gates
are tied to B, and the row-end dummies and their outer diffusions are tied in li as in
the pair. The tap columns are joined by contacted tap strips along the top and bottom of
the array, because the middle of a long row of long gates is more than 15 um from the
columns (LU.2 and LU.3). `bias_mirror`, for example, is 42 um wide. A pfet mirror sits in
one n-well that encloses the taps.

| port | net |
|---|---|
| `D0` | drain of the diode units, and the gate of every unit |
| `D1` ... `Dk` | drain of each output, in the order of `--ratio` |
| `S` | common source |
| `B` | body, with the taps and every dummy gate |

`benches/mirror_ratio.sp` sinks 10 nA from D0 of `bias_mirror`, holds D1 at half the
supply with S and B at the supply, and prints `ratio` (the D1 current over the D0
current) and `diode_v` (the voltage from S to D0). Run it with
`signoff sim signoff/pulsedrv.toml mirror_ratio --corner tt_27`. The ratio must be within
5% of 4 on the extracted netlist, which `tests/test_mirror.py` checks.

## Cells

| cell | schematic | drawn by | area (um2) | wiring (fF) |
|---|---|---|---|---|
| `zc_pair` | `cells/zc_pair.spice` | `hosprim pair` | 302.44 | 44.1 |
| `zc_pair_gr` | `cells/zc_pair_gr.spice` | `hosprim ring` | 381.50 | 44.7 |
| `bias_mirror` | `cells/bias_mirror.spice` | `hosprim mirror` | 251.58 | 66.9 |
| `zc_load` | `cells/zc_load.spice` | `hosprim mirror` | 247.87 | 57.2 |
| `bias` | `cells/bias.spice` | not drawn yet | | |
| `zc_core` | `cells/zc_core.spice` | not drawn yet | | |
| `zc_lp` | `cells/zc_lp.spice` | not drawn yet | | |
| `zc_comp` | `cells/zc_comp.spice` | not drawn yet | | |
| `dll` | `cells/dll.spice` | not drawn yet | | |

`bias` is the nanoampere reference and `zc_core` the comparator core around `zc_pair` and
`zc_load`. `zc_lp` is the switched-capacitor low-pass that gives the comparator its
reference, and `zc_comp` is the comparator cell: the core, the low-pass, the OSC_IN bias
and the phases of the low-pass made from the sample inputs TRA and TRB. Their design, the offset figures, the delay
and the reference error are in `doc/comparator.rst`. Until they are laid out, the offset
rows of the specification are simulated on their schematics. `dll` is the peak-locked
pulse timing, one loop for each switch pulse, timed only from the rising CLK edge and
described in `doc/dll.rst`. It is a schematic, and its attempts on the resonator are
recorded in `doc/dll_attempts.rst`.

The design benches have no row of the specification, so `signoff run` lists them without
running them. `osc_bias` and `osc_hold` are the exception: they carry the project's own rows
for OSC_IN's bias (`osc_in_rest`, `osc_in_pull_up`, `osc_in_pull_down`, `osc_in_hold_low` and
`osc_in_hold_high` in `signoff/pulsedrv.toml`), which `signoff run` simulates on the
schematic of `zc_comp` at the six corners. `signoff sim signoff/pulsedrv.toml BENCH --schematic` runs one
at the six corners and prints what it measures; `tests/test_chain.py` runs `chain`,
`core_step`, `core_delay`, `lp_peak` and `lp_caps` at tt_27, `tests/test_edges.py` runs
`clk_edges` at ss_85, and `make lp-check` runs `lp_peak` at all six.

While `zc_core` has no layout, signoff simulates it and `zc_comp` from their schematics,
with the schematic pair and load inside. `make drawn-netlist` therefore writes
`build/drawn/zc_comp_drawn.spice`: signoff's extraction of `zc_pair` and `zc_load` (R and C)
under the names `zc_pair_drawn` and `zc_load_drawn`, and the schematics of `zc_core` and
`zc_comp` renamed `zc_core_drawn` and `zc_comp_drawn` around them. `chain`, `core_delay`,
`core_step` and `clk_edges` include that file and simulate the drawn pair and load, so run
`make drawn-netlist` before them. `make clk-edges` runs `clk_edges` at the six corners at
0.786 and 0.4 V peak-to-peak and tabulates it with `hosprim chain edges-check`:

| bench | cell | prints |
|---|---|---|
| `benches/core_delay.sp` | `zc_core_drawn` | delay from each crossing of the sine to CLK, core current |
| `benches/core_step.sp` | `zc_core_drawn` | tail current, O1's levels and slope on an input step, for the hand check of the delay |
| `benches/chain.sp` | `zc_comp_drawn` | the delay from each crossing to CLK, CLK's edges, the reference error `ref_err_mv` and time constant `tau_ms` from shooting, with ideal TRA and TRB at the peaks, and the charge per cycle of the comparator, its output stages and the reference |
| `benches/clk_edges.sp` | `zc_comp_drawn` | 20 periods of the sine at `amp` (0.393 V peak by default) about `vmean` (mid-supply by default) with ideal TRA and TRB, its CLK and the core's O1, DB, O2, NR and Y in `wave.txt`, and the comparator cell's charge per cycle; `hosprim chain edges` counts the edges of every period |
| `benches/osc_bias.sp` | `zc_comp` | operating points at gmin 1e-15 S (and 1e-15 S from every node to ground) with PD, TRA and TRB low: VM, PRM, OSC_IN's resting level with nothing on it, and the conductance into OSC_IN at rest, from 0.6 to 0.7 V and from 1.2 to 1.3 V |
| `benches/osc_hold.sp` | `zc_comp` | OSC_IN held at `vmean` (mid-supply by default) plus the sine of `amp`, ideal TRA and TRB: the mean current that the cell puts into OSC_IN over periods 3 to 10, and the part of it that came out of C_LP |
| `benches/osc_float.sp` | `zc_comp` | the resonator without drive and with OSC_IN floating, ideal TRA and TRB, 300 periods (`periods`), OSC_IN's mean and LP started `shift` above mid-supply: the drift of OSC_IN's mean in V/s over the last `fit` periods (200) and its levels at the start and end |
| `benches/lp_peak.sp` | `zc_lp` | reference error and time constant with the samples placed from the peaks by ideal phases |
| `benches/dll_open.sp` | `dll` | both loops opened, their controls held at `vc`, on an ideal CLK: each controlled delay, both delays d, T_ON, each pulse centre from its OSC_IN extreme, each decision variable and decision, and the loops' charge per cycle |
| `benches/dll_side.sp` | `dll` | both loops free on an ideal CLK a set delay `tcomp` after each rising crossing, from set control starts, for the side check; `hosprim dll side` reads its record |
| `benches/dll.sp` | `zc_comp`, `dll` | the comparator cell and the loop on the resonator with ideal 1 kOhm switches: the lock search of both controls and LP in four short runs, then 3 warm-up cycles and a 40-cycle record (`record=N` shortens it, `search=0` starts it from set controls) with the charge per cycle of the bias, the comparator cell and the loop; `hosprim dll post` adds the record's pulse centre figures, `lock_cycles`, the CLK check and the seconds per period |

`make chain-mc` runs `chain` and `lp_peak` over 40 mismatch samples at each corner (about
25 minutes on 7 cores) and writes their tables with
`hosprim chain summary build/chain_mc` and `hosprim chain summary build/peak_mc --bench lp_peak`.
The target is not part of `make test`.

`make dll-check` runs `dll` at the six corners and tabulates them with `hosprim dll check
build/dll_check`. `make dll-open` sweeps both controls over their range at tt_27, ss_27 and
ff_27 and reads the delay per volt with `hosprim dll slope`, `make dll-side` runs the side check, and `make dll-step` runs `dll` at tt_27 with a
20 ns step limit against the default of 5 ns (`make dll-step-case` keeps both runs' figures
for `tests/test_dll_step.py`). A `dll` run takes about 3.5 hours on one core (191 to 214 s a simulated period), so none of
these targets is part of `make test` (see `signoff/pending`, `project:dll:sim_time`).

The figures are from `signoff run signoff/pulsedrv.toml -v` on the layouts built by `make`
at the commit that added this table.
The schematics in `cells/` are written directly in SPICE and are not generated from the
layout or by hosprim, so LVS compares two independent descriptions.
`blocks/zc_pair_gr.toml` says which instance needs which ring.

## Faults

| fault | planted as | caught by |
|---|---|---|
| `ring_deleted` | the ring left out of `zc_pair_gr` | `make check-rings` |
| `lvs_size` | one A finger 2% wider than the schematic | not caught; listed in `signoff/pending` |
| `lvs_size_device` | every A finger 2% wider | lvs of `zc_pair` |
| `port_swap` | the GA and GB labels exchanged | lvs of `zc_pair` |
| `routing_asym` | the body bus above the array only | `make check-symmetry` |
| `model_parallel` | Co1 and Co2 in parallel in the model's C_L | `make model-check` |
| `pair_shrink_offset` | device A of `zc_pair` 30% narrower in the schematic | the offset_bound row |
| `lp_phase_swap` | CSA of `zc_lp` shares with LP in the phase in which it tracks OSC_IN | `make lp-check` |
| `osc_bias_vdd_well` | VM's diodes and the pseudo-resistor from OSC_IN to VM with their bodies at VDD | the osc_in_rest row |
| `loop_sense_swap` | the MP1 loop's decision latch with its outputs exchanged | `make dll-check DLL_CORNERS=tt_27`, at a release only; not judged yet, because the clean loop misses too |

The symmetry figure was compared once with a hand calculation. Under `routing_asym`,
`signoff extract signoff/pulsedrv.toml zc_pair` followed by `hosprim symmetry` gives DA
13.615 fF and DB 12.651 fF, a difference of 0.964 fF. The extra rail beside DA is 15.23 um
of metal2, 0.36 um thick at 0.2 um spacing, which gives 3.9 x 8.854e-18 F/um x 0.36 x
15.23 / 0.2 = 0.95 fF as a parallel plate. The clean pair gives 0.00% on both pairs.

LVS merges parallel fingers before it compares sizes within 1%, so one finger 2% wider is
0.5% on its device and passes. A swap of GA with GB alone is caught, but a swap of GA with
GB and DA with DB together matches, because that is the pair's own symmetry. `port_swap`
therefore exchanges the gates alone.

## Where the tools come from

| tool or package | source |
|---|---|
| click, Jinja2, klayout (Python module), matplotlib, numpy, sympy, pytest | PyPI, installed by `pip install -e ".[test]"` |
| make, patch, git | Debian packages, installed by `.ci/run` where missing |
| Magic, Netgen, ngspice, KLayout | the machine's EDA tools, on PATH |
| sky130A | the open SKY130 kit under `$PDK_ROOT` |
| signoff | the machine's sign-off command, on PATH |

## Model

The pulsed-driver theory of Section III is in `hosprim model`. For example:

```sh
hosprim model sweep-rsw --ton 200n --from 1k --to 10meg --points 13 --spice -o build/model
```

prints V_OSC (peak-to-peak on OSC_DRV) and the supply energy per cycle at each R_SW from the
equations and from ngspice with ideal switches, and writes `rsw_sweep.csv` and
`rsw_sweep.png` into the output folder. Values take SPICE suffixes (200n, 36.7k, 10meg).
The command exits 1 if the model and ngspice differ by more than 10% anywhere.
Oscillation benches take their resonator and its start state from `benches/lib/resonator.sp`.
`doc/model.rst` describes the deck, the shooting and the start state, and gives the results.

## Documents

`doc/model.rst` describes the model and its comparison with ngspice.
`doc/comparator.rst` describes the bias reference, the comparator core, the low-pass
reference and the comparator cell, with their offset, delay and reference error.
`doc/dll.rst` describes the pulse timing loop, its opened-loop figures and its bench on the
resonator. `doc/dll_attempts.rst` records the attempts to close it.
`doc/timer_attempts.rst` keeps the record of the first pulse-timing design, a
quarter-period timer with two one-shots, with its measured figures and each attempt at
its budget.
`doc/design_review.rst` keeps the review of the driver's design with the run that covers
each finding. `doc/review_cases.rst` holds the runs made for the cases of the second
review.
