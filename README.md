# Geomat

Geomat is a gain-cell eDRAM layout library and array compiler for one design on two open process kits, SKY130 (sky130A, 1.8 V) and SG13G2 (ihp-sg13g2, 1.2 V). It draws its own devices and a 2T bitcell, `gc2t`, with a PMOS write device and an NMOS read device, and tiles it into arrays of 8x8 to 16x16 bits. Five layout primitives, a multi-finger MOS, a current mirror, a differential pair, a common-centroid array and a guard ring, choose their finger arrangement from a shape function and an aspect-ratio window, and a block of logic fingers in rows serves the gates of the periphery. The bias `gc_bias`, which makes VBN, VMID and the write level VWR from VDD, and the sense timing `gc_timing` are built from them. The read and write sides stand at the column pitch: a strip placement stacks rows of fingers across a strip a whole number of column pitches wide, the read slice `gc_rslice` and the write slice `gc_wslice` of one column are eight pitches wide each, eight slices stand in eight tiers in the read stack `gc_rstack` below the array and in the write stack `gc_wstack` above it, the column group `gc_group` puts eight columns of 16 cells over the read stack, and the reference column `gc_refcol` holds three reference cells a row, whose read bit lines join RBLR the height of the read stack with its precharge `gc_rref` and whose write bit lines join WBLR the height of the write stack with its reference write slice `gc_wref`, since RBLR carries about three times the load of a bit line. The row driver `gc_rowdrv` is a strip turned to run along the row, two row pitches tall. It pulls the write word line below ground with a boot capacitor of its own, sized for the row width and for its tier, and drives the read word line, while `gc_rowtime`, one chain shared by every row, times the boot. The pair `gc_rowpair` holds the drivers of two rows in two tiers, and the block `gc_rowblock` stacks eight pairs at the pitch of a 16-row array. Geomat writes SPICE, GDS and LEF views of every cell and array from one Python code base.

## 1. Set-up and use

Two commands do all set-up. The first builds every view of both kits from source, and the second runs the unit tests.

```sh
make
make test
```

`make` creates a Python virtual environment in `build/venv`, installs the packages of section 3 into it, and writes the views of each kit under `build/<kit>/`, with the bitcell's operating levels as deck parameters in `build/<kit>/levels.spice`. Every part, from a primitive to an array, is one record of its drawing, its ports and its netlist, and one writer gives its GDS, SPICE and LEF. `make` then reads every LEF back against the labels of its GDS, and measures the tie distance of every diffusion in the arrays, the primitives, the cells of the read path and the row drivers with the project's own latch-up script, and stops on any fault. `make test` runs the pytest cases under `tests/`.

## 2. Sign-off

The project needs the sign-off command `signoff`, which is installed on the build machine and is not part of this repository. Its configurations are `signoff/geomat_sky130.toml` and `signoff/geomat_sg13g2.toml`, each of which includes its locked limits file unchanged. A design is signed off only when the last line of `signoff run` is SIGNOFF PASS. Every item that is not met yet stands in `signoff/pending` with its reason, and CI prints that list.

The read bench `benches/read.sp` runs on two extracted `gc_group`, so that every column of a 16-column macro has its own cells, bit line and read slice, with `gc_refcol`, the two write stacks `gc_wstack`, `gc_bias`, `gc_timing`, and row 15 on the extracted `gc_rowpair` and `gc_rowtime`. It writes and reads both checkerboards and a 0 between two 1s with the rest of the word 0, that word twice in a row, at the 20 ns cycle with CLK high for 10 ns that the pattern tests are to use. It is typed out by `benches/read_deck.py`, and its post step `benches/read.py` judges every Q at the next rising CLK edge into the project rows `read_word_correct` and `read_correct`, and prints the least margin of a 0 and of a 1 as SAED fires the latches, and the cost of the run. Its figures are reported in Column read path of the gain-cell macro.

The write bench `benches/write.sp`, typed out by `benches/write_deck.py`, writes through the extracted `gc_rowpair` and `gc_rowtime`, the two write stacks of a 16-column macro and `gc_bias` into a full extracted row of 19 cells, 16 data cells and 3 reference cells, one word with every column writing 1, and its post step `benches/write.py` gives `write_settle_ns`, the project row `write_zero_worst_ns`, the slowest cell of the row and the time from WE to a settled WBL. The bench itself prints the droop of VWR. The underdrive bench `benches/underdrive.sp`, typed out by `benches/underdrive_deck.py`, drives rows of 5, 11 and 19 cells in both tiers, the rows of macros of 2, 8 and 16 data columns with their reference cells, and `benches/underdrive.py` gives the project rows `underdrive_spread_pct` and `underdrive_end_pct`. Their figures are reported in Write path of the gain-cell macro.

Sign-off does not judge the voltages across devices. The project's device voltage check, `benches/devices.py`, runs after every transient bench, holds each device against the operating range that its kit documents (kit data under `[devices.<kind>.range]`), and prints the largest excess as the project rows `device_excess_mv`, `device_excess_hold_mv`, `device_excess_read_mv`, `device_excess_write_mv` and `device_excess_underdrive_mv`. It removes the waveform file `devices.raw` of each run once read, since the runs of one sign-off would fill a disk, and keeps its table `devices.txt`. The benches hold SEL of the row driver at VDD through each run, so these rows cover rows whose select stays high. The fall of SEL at the end of a selected cycle fails the device check in the row driver on SKY130, and stands on `signoff/pending`.

```sh
make signoff
make sweep
```

CI runs the two configurations side by side with four cores each (`signoff run -j 4`), since a SKY130 run of the read bench holds about 3.3 GB of memory and eight of them at once would not fit the machine.

`make sweep` draws every finger arrangement that the shape functions of the primitives offer for their studied sizings, and runs only the DRC and LVS of `signoff` on them. Its verdict is SIGNOFF PARTIAL by design, and any failure stops it.

## 3. Packages

The following table lists the packages of the project, all from PyPI, with none substituted. `make` installs those that the code imports today. scipy and jinja2 are declared as the extras `sizing` and `benches` in `pyproject.toml`, and are installed once the sizing loop and the bench templates that import them exist.

| Package | Use | Installed by `make` |
|---------|-----|---------------------|
| klayout | drawing of cells and arrays (klayout.db), the latch-up script | yes |
| gdstk   | reading GDS labels for the LEF writer and its read-back | yes |
| numpy   | numerical work of the sizing and yield estimators, and a dependency of gdstk | yes |
| scipy   | refinement in the sizing loop | not yet |
| jinja2  | bench templates | not yet |
| pytest  | unit tests | yes |

The build machine also provides ngspice, Magic, Netgen and KLayout with the kits under `$PDK_ROOT`, which `signoff` runs. Every bench runs on one ngspice thread and solves with KLU, which the sign-off configurations set in `[spice] options`.

## 4. Source tree

The following table gives the layout of the repository.

| Path | Contents |
|------|----------|
| `geomat/kits/`     | kit loader and the kit descriptions |
| `geomat/layout/`   | drawing helpers, the part record and its ports, the primitives and their shape functions, and the assembler that places blocks in a row and joins them in a channel |
| `geomat/cells/`    | bitcell, tie cell, the periphery of the column read path and the row driver |
| `geomat/compiler/` | netlister, tiler (arrays and the 16-cell column), LEF writer and the one writer of a part's views |
| `benches/`         | ngspice decks and their scripts, with the device voltage check |
| `rules/`           | the project's own KLayout rule scripts |
| `signoff/`         | sign-off configurations, locked limits and the pending list |
| `tests/`           | pytest cases, own inputs in `tests/cases/` and fault patches in `tests/faults/` |
| `doc/`             | design review table and short reports |
