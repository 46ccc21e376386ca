# Design notes: the drawn stage (layout/)

`make layout` runs `layout/cph_layout.py`, which draws cph_isq, cph_comparator, cph_squarer,
cph_copier and cph_stage into build/gds/ (no GDS is committed). `signoff run signoff/cph_stage.toml`
checks all five: Magic's and KLayout's DRC, netgen LVS against cells/*.spice, and Magic's
capacitance extraction. signoff/cadphlog.toml gives the same five cells their layout keys, so the
block rows (decide, offset, square, isq, stage) and the whole-channel rows (transfer, rejection,
power) simulate the extracted netlists: the stage's flat extraction stands in all eight places of
the channel. The drawn cells carry no estimated wire loads any more. `docs/cph_stage.png` is the
stage as drawn, made by `klayout -zz -r layout/plot.py -rd gds=build/gds/cph_stage.gds -rd
png=docs/cph_stage.png` after `make layout`.

## How a cell is drawn

- Devices come from Magic's own sky130 generators (`magic::gencell`: guard ring with its metal on
  the top side, gate contacts on the top only), one GDS cell for each size, shared by every cell.
  Poly resistors are laid down (turned a quarter) in their own row.
- The script reads the cell's .subckt from cells/ (devices, kit cells, drawn subcells, and
  helper subcircuits such as cph_isq_unit, which it flattens) and places the instances in rows
  that are written out for each cell in the script: which devices, in which order, which are split
  into fingers or single units, and where the dummies go. A row holds only nfets, only pfets, only
  kit cells or only drawn subcells; a well or implant that every device of a row has (n-well,
  thick oxide, lvt and native implants) is drawn once across the row.
- A series chain (a cph_isq unit, six W/L 2.4/18 in series) is drawn as one Magic device of six
  fingers whose inner diffusions are left unconnected: each is one node of the chain.
- Wiring is one fixed pattern, not a router: every pin of a row (each source or drain stripe, the
  joined gate contacts, the guard ring) lands on a via1 and rises on a met2 stub to the met3 track
  of its net in the channel just above the row, one track a net at 1 um pitch; a net that touches
  several rows, or is a port, has one met4 trunk at the right of the cell, where its tracks end
  on via3. A port is labelled at its trunk's upper end. A drawn subcell's ports rise on met4 stubs
  to the parent's tracks.
- A cell may name fast inner nets `local` (the comparator's G, Z, S, NS, NBI): such a net's
  trunk is a met4 line just right of its rightmost pin, spanning only its own rows, and its tracks
  end there instead of at the cell's right side. `rank` moves a net to the front or the back of
  its group's tracks (the comparator's G first, IIN and S last), so two nets whose coupling is a
  Miller capacitance never run side by side.
- Order of tracks and trunks: analog nets, VSS, quiet nets, VDD, logic nets. The supplies shield
  the analog nets from clocks and digits, and a quiet net (the copier's storage gate G) gets a VSS
  and a VDD track on either side in every channel it runs in.
- An nfet whose body is not VSS (the squarer's M2 and M4) sits in its own isolated p-well: deep
  n-well, an n-well ring 1.43 um wide (0.4 um outside the deep n-well, 1.03 um inside it) with an
  n-tap ring tied to VDD, all painted by Magic around the device's guard ring, whose p-tap is then
  the device's body. Separate deep n-wells stay 6.3 um apart.
- Kit cells (the two digit flip-flops dfxtp_1) are the kit's own layout, each behind two
  tapvpwrvgnd_1 cells; the script lands on their pins' li where the cell's own met1 leaves room.

## Matching

- Isq array (cph_isq): one column of 22 units, each mirrored through the column's centre onto a
  unit of its own leg (diode, 1, 3 and 12 units), the centre pair being the 1-unit leg and one
  unit of the 3-unit leg; a dummy unit (all terminals on VDD) at each end.
- Squarer: M1 and M3 (the loop devices on the substrate) split into single units of four fingers,
  in one row A B B A with a dummy at each end; M2 and M4 each in an isolated p-well, side by side.
- Comparator: the reference mirror units in common centroid, MN1A MN2 MN1B and MP2A MP1 MP2B,
  with their cascodes above them in the same order.
- Copier: the storage device MS and the two legs MLS and MLC in one row with S1 and its dummy S1D,
  so the storage gate G has one short met3 track and no trunk; the replica MR and IN's switches in
  another row (R and IN follow the next input in hold); N, P and Q are local nets with their devices at
  the left. G has no supply shields: they added 8 fF to the diode's loop and did not keep the clocks
  off G (G to SMP 0.94 fF shielded, 0.48 fF now).

## Results (2026-12-22/23, `make layout`, then the runs named)

| Cell | Size (um) | Devices (LVS) | DRC (Magic, KLayout) | LVS |
|---|---|---|---|---|
| cph_stage | 155 x 524 | 289 | clean | match, 9 ports |
| cph_isq | 124 x 186 | 124 | clean | match |
| cph_comparator | 126 x 77 | 29 | clean | match |
| cph_squarer | 48 x 88 | 14 | clean | match |
| cph_copier | 44 x 72 | 33 | clean | match |

The stage is about 0.084 mm^2, against the plan's first estimate of 0.015 mm^2: the Isq array
alone is 0.023 mm^2 (4,150 um^2 of gate, 6 series devices a unit), and the one-track-a-net
channels with 1 um pitch take about half of every cell.

Extracted wiring (Magic, C only) on the stage's sensitive nets: IN 23 fF, OUT 24 fF, IREF 92 fF,
the copier's OUTS and OUTC legs 55 and 65 fF, the comparator inputs 64 and 51 fF, the copier's
storage gate 27 fF, of which 0.8 fF or less to any signal net (the rest to the shield tracks); since
2026-12-23 8.2 fF (design-notes-signal.md, fourth pass).
Effects measured (extracted against schematic, tt): the copier holds +5.7 % at 100 nA where the
schematic holds -1.5 % (benches/copier.sp by hand on build/extracted/cph_copier.spice); the
comparator decides +-1 % far slower (decide: one case not within 1 us); the stage bench's
residue after a 16:1 Isq step is 9.4 % from its settled value (schematic 0.4 %); the whole
channel still converts at tt: 1.67 LSB worst error after the two-point correction, 247 uW
(`signoff sim signoff/cadphlog.toml transfer --corner tt`, extracted stages).
With the copier of 2026-12-23 (dump via MD's source, standard-VT S1, the rows above) the stage row
gives 0.215 / 0.586 / 0.264 % at tt / ss_cold / ff_hot (extracted, 0.25 ns steps; ss_cold is the
squarer's output cascode); the transfer runs were not repeated with it.

## Faults

- tests/faults/layout_gate_clearance.patch (signoff/cph_stage.toml, fails drc): the gate landing
  0.30 um from the last stripe instead of 0.38 um; the met2 stubs come too close.
- tests/faults/isq_unit_on_wrong_leg.patch (signoff/cadphlog.toml, fails isq_ratio_lo): one unit
  of the 12-unit leg wired to the 3-unit leg's node; `make layout` draws the slip, and the
  extracted Isq ratios move to 5.0 and 3.2.
