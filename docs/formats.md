# Files that pass between the parts of GuardbandWatch

All are plain text, tab-separated where tabular, written to a run folder (never committed).
Times are in ns and capacitances in pF (the Liberty units of the kit) unless a column says otherwise.
Lines starting with `#` are comments; the first non-comment line is a header row.

## Converted netlist (`<cell>.sp`)
Written by the kit's CDL converter (`src/kit/cdl.*`). One `.subckt` with the CDL's port order. Each
CDL `M` line becomes `X<name>` (N > 1: `X<name>_<k>`, k = 1..N, one per `m`) of
`sky130_fd_pr__nfet_01v8` or `sky130_fd_pr__pfet_01v8_hvt` with pins d g s b and `w= l= sa= sb= sd=`
in µm (the kit's `.option scale=1.0u`).

## Sample set (`samples.tsv`)
```
# GuardbandWatch sample set
# generator: <name and parameters>, seed <seed>
# cell: <cell>
sample	<device 1>	<device 2>	...
0	<z>	<z>	...
```
Device columns are the instance names of the converted netlist (`XMMN0`, `XMMIN4_1`, ...); z is the
standard-normal draw of that device in that sample, printed with 17 significant digits. The
threshold shift of a device is the kit's own mismatch expression evaluated at that z.

## Check points (`points.tsv`)
```
point	kind	i	j	slew_ns	load_pf
g0_0	grid	0	0	0.01	0.0005
o1	offgrid	-	-	0.0175...	0.0073...
```
`slew_ns` is the Liberty table index (the stimulus's threshold-to-threshold time is slew × derate).

## Independent results (`independent.tsv`)
```
point	table	n	mean_ns	sigma_ns
g0_0	cell_rise	100	...	...
```
`table` is one of `cell_rise`, `cell_fall`, `rise_transition`, `fall_transition`; transitions are
divided by the derate, as written in Liberty; sigma is the sample standard deviation (n − 1).
