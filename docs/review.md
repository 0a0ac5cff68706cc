# Design review table

The project's record of the findings of the design review of the plan (`Design review of the plan`, one
round held before any work) and of the second review of the plan (issue 'Cases from a second review of the
plan'). Each row names the test or run that covers the finding, or says 'not built yet'; each open row has a
pending row `khurel:review:ID` on signoff/pending.

## First review (R1 to R12)

| id | finding, in short | status | test or run |
|---|---|---|---|
| R1 | comparator thresholds unreachable through the DZS latch's bias | not built yet | sense latch (EQ) and compute issues; pending khurel:review:R1 |
| R2 | MiM never properly precharged | not built yet | compute bench from .ic 0 V with a count-8 history cycle; pending khurel:review:R2 |
| R3 | read access unmeasurable on a correct read | not built yet | read bench; pending khurel:review:R3 |
| R4 | planted faults bypassed by an installed khurel | covered | every stage and post step runs with PYTHONPATH=src (Makefile, signoff/*.toml); .ci/run installs the dependencies only (`make setup`); tests/test_project.py::test_khurel_runs_from_the_tree and ::test_post_step_imports_the_tree_it_runs_in |
| R5 | `[[rebuilt]]` compared a committed view with itself | covered for the views built so far | stages write under build/NAME/, `make designs` copies into designs/NAME/, `[[rebuilt]]` pairs the two in signoff/col16.toml and col32.toml; the rebuilt check of `signoff run` (4 items a configuration) |
| R6 | CI over budget | measured | runs/ci-time.md, .ci/run timed on two cores |
| R7 | energy ratio flattered by ideal control sources | not built yet | read bench with driven control inputs; pending khurel:review:R7 |
| R8 | forty samples treated as exact | not built yet | 300-sample accuracy run and the sizer's sigma target; pending khurel:review:R8 |
| R9 | issues far over three hours | planning finding, no test | the work follows the twelve steps of `Khurel: architecture`, section 9 |
| R10 | xschem netlist without a .subckt wrapper | covered | xschem with `-n -s -q -x` and top_is_subckt (khurel.xschem); tests/test_project.py::test_zs_cell_netlist_is_one_subckt_in_plan_order |
| R11 | no port for the replica bitline's pulse | not built yet | RREF on zs_column and the compute bench; pending khurel:review:R11 |
| R12 | cell_pulldown_at_access_width can survive with a long N5 | not built yet | fault entry in signoff/col16.toml with the cell sizing; pending khurel:review:R12 |

## Second review

| id | case | status | rule for the part, and the test or run |
|---|---|---|---|
| S1 | Comparator outputs C[8:1] are bare latch nodes, so a user's load (a wire and a gate, about 10 fF on OUT only) unbalances the latch by tens of mV against a 30 mV step and slows the ladder tap before CSE. Held for the plan: section 2.1 brings C[j] from the latch's OUT node with no buffer, and the compute bench states no load. | not built yet | Rule for the comparator block when it is built: each C[j] is driven by an inverter from OUTB, with a matching dummy inverter on OUT, so both latch nodes carry the same load whatever hangs on C; the compute bench puts a stated load on every C[j]. Pending khurel:review:S1 until the comparators and that bench exist. |
