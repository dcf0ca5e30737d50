# Side-input vectors of `when`-less groups

The GuardbandWatch specification, section 5: for a timing group without `when`, every sensitizing
side-input vector is simulated and the table holds the vector with the largest nominal delay per
edge (the worst case); the vector is named beside the group and in the report. hd arcs carry no
`when`, so every hd arc goes through this rule.

## Candidates
The candidates of a group are the side-input vectors that sensitize its related pin (the output
pin's `function` differs with the related pin at 0 and at 1) with the group's own sense (the
output follows the related pin: `positive_unate`; opposes it: `negative_unate`). They are counted
in binary over the side inputs in shipped pin order, the first pin most significant, 0 first. A
related pin with two groups to one output (hd mux2_1 S, xor2_1 A and B) gives two arcs, named
`S>X.pos` and `S>X.neg`, each with its own candidates. In the hd read-port set:

| arc | candidates |
|---|---|
| or4_2 A, B, C, D > X; nor4_2 A, B, C, D > Y | one (the other inputs low) |
| inv_8 A > Y | none (no side input) |
| mux2_1 A0 > X, A1 > X | two each (the other data input 0 or 1; S selects) |
| mux2_1 S > X.pos / S > X.neg | one each (A0=0 A1=1 / A0=1 A1=0) |
| a211oi_1 A1 > Y, A2 > Y | one each (the other A high, B1 C1 low) |
| a211oi_1 B1 > Y, C1 > Y | three each (A1 A2 in 00, 01, 10; the other of B1, C1 low) |
| xor2_1 A > X.pos / .neg, B > X.pos / .neg | one each (the other input 0 / 1) |

## The bench's pick (`src/bench/plan.cpp`, `worstVector`)
Every candidate runs nominally (all z = 0) in the grouping rule's pilot, one single deck per
candidate with all 49 grid points and both input edges. Per output edge (cell_rise with
rise_transition, cell_fall with fall_transition) the chosen vector is the one with the largest
mean nominal delay over the 49 grid points, compared as printed (6 decimals of ns); a tie goes to
the first candidate. Each copy of the Monte Carlo then holds the vector of the output edge it makes
(for a negative-unate arc, the falling input makes cell_rise), so the two edges of one arc may
run at different vectors in the same deck set. `<run>/vectors.tsv` lists every candidate's mean
per arc and edge with the choice; the run record holds `vectors:<arc>`,
`side_inputs_rise:<arc>` and `side_inputs_fall:<arc>`; the written timing group names each edge's
vector and the candidates' means in comments.

## The worst-vector check (gate WV, `gbw vectors --check`)
`gbw-independent --vectors`, which shares no code with the bench, enumerates the candidates
itself and runs each nominally with its own decks, settings and thresholds at the grid points
(0,0), (3,3), (6,6), (0,6) and (6,0), both output edges. Per arc with several candidates and per
output edge, the bench's chosen vector passes when the mean of its independent delays over those
points is at least the largest candidate's mean minus 0.1 ps (the tie band, L7's floor: the bench's
numerical accuracy; `tests/cases/bench/project_limits.tsv`). A candidate set that differs, a
vectors.tsv that disagrees with the run record, or an independent run that fails is a failed
verdict. The sign-off of a cell with such arcs runs the check, and a miss leaves the cell out.

On every CI run, `gbw vectors --check` runs on hd mux2_1 and a211oi_1 (nominal runs only; the
fault harness's `control_check`), and F10 (`tests/faults/F10.patch`: the pick takes the least
mean) must fail WV on mux2_1 A0>X (both edges) and a211oi_1 B1>Y rise and C1>Y fall.

Picks of `gbw vectors` on hd tt (2026-12-17, mean nominal delay over 49 points in ns; chosen
first):

| arc | cell_rise | cell_fall |
|---|---|---|
| mux2_1 A0>X | A1=0 S=0 0.377122 (A1=1 0.374399) | A1=1 S=0 0.441550 (A1=0 0.420978) |
| mux2_1 A1>X | A0=0 S=1 0.377167 (A0=1 0.374468) | A0=1 S=1 0.441575 (A0=0 0.420943) |
| a211oi_1 B1>Y | A1=1 A2=0 C1=0 0.440360 (others 0.355225, 0.410376) | A1=1 A2=0 C1=0 0.127043 (others 0.126311, 0.126463) |
| a211oi_1 C1>Y | A1=1 A2=0 B1=0 0.422290 (others 0.344534, 0.391647) | A1=1 A2=0 B1=0 0.114008 (others 0.113330, 0.113350) |

The closest margin of the independent check on these is a211oi_1 B1>Y fall, 0.74 ps between the
chosen vector and the next (`gbw run --cell a211oi_1 --samples 4`, 2026-12-17).
