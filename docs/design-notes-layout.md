# Design notes: the drawn stage (layout/)

`make layout` runs `layout/cph_layout.py`, which draws cph_comparator, cph_squarer, cph_copier and
cph_stage into build/gds/ (no GDS is committed). `signoff run signoff/cph_stage.toml` checks them:
Magic's and KLayout's DRC, netgen LVS against cells/*.spice, and Magic's capacitance extraction,
which the whole-channel runs and the block rows then simulate.

## How a cell is drawn

- Devices come from Magic's own sky130 generators (`magic::gencell`, guard ring with its metal on
  the top side, gate contacts on the top only), one GDS cell for each size, shared by every cell.
- The script reads the cell's .subckt from cells/ (devices, kit cells, drawn subcells and their
  nets) and places them in rows that are written out for each cell in the script: which devices,
  in which order, which are split into single fingers (a common centroid) and where the dummies go.
  A row holds only nfets, only pfets (one n-well drawn under the whole row), only kit cells or only
  drawn subcells.
- Wiring is one fixed pattern, not a router: every pin of a row (each source or drain stripe, the
  joined gate contacts, the guard ring) lands on a via1 and rises on a met2 stub to the met3 track
  of its net in the channel just above the row, one track a net; a net that touches several rows,
  or is a port, has one met4 trunk at the right of the cell, where its tracks end on via3. Ports are
  labelled on their trunks at the top edge. A drawn subcell's ports rise on met4 stubs to the
  parent's tracks.
- An nfet whose body is not VSS (the squarer's moving-source devices and followers) sits in its own
  isolated p-well: deep n-well, an n-well ring 1.43 um wide (0.4 um outside the deep n-well, 1.03 um
  inside it) with an n-tap ring tied to VDD, all painted by Magic around the device's guard ring,
  whose p-tap is then the device's body. Separate deep n-wells stay 6.3 um apart (5.5 um between
  the rings), so such rows are wider and their channels deeper.
- Kit cells (the digit latches) are the kit's own layout, each behind two tapvpwrvgnd_1 cells; the
  script lands on their pins' li where the cell's own met1 leaves room, and draws the rails as met1.

## Matching

- Squarer: M1 and M3 (the loop devices on the substrate) split into fingers in one row, in the
  order A B B A with a dummy finger at each end; M2 and M4 each in an isolated p-well, side by side.
- Copier: the storage device MS, its replica MR and the two legs MLS, MLC side by side in one row,
  with the same orientation; the dummy switch S1D beside S1.
- Comparator: the reference mirrors' devices in one row each, side by side.

## Runs

Layout of 2026-12-22 (the schematics before this round of circuits), `make layout` then
`signoff run signoff/cph_stage.toml`: DRC clean in Magic and KLayout, LVS match for all four
cells (cph_stage 117 devices, 9 ports), extraction written. A tt channel run at pH 7 with the
extracted stage in all eight places took 68 s on one thread against 54 s with the schematic stage
(six conversions, by hand, runs/xt and runs/xs).
