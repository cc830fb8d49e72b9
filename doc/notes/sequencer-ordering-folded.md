# sequencer: synthesis folded the sample ordering

## What failed

The first netlist drove P2 from an inverter on the P1 flip-flop and RUN from a gate on the MC
flip-flop, so P2 could rise before P1 fell and the gaps around P1 were gone. It also came to 62
cells.

## Cause

The ordering gates form a loop (P1 waits for P2 to fall, P2 for P1), and logically P1 equals its
register. `keep` attributes on the wires did not stop ABC from absorbing the loop, and read_slang
flattens the hierarchy unless asked not to.

## Fix

Each ordering gate is its own small module with `keep_hierarchy`, read with
`--best-effort-hierarchy`, mapped one gate per module and flattened only after mapping. The design
is checked before flattening because the loop is intended. The netlist now has a nor2b for P1, a
nor2 for P2, a nand2b for MC, an inverter for RUN and an and2 for ON. Feeding VD itself into the
first reset synchroniser removed a tie cell, and dropping the kept wires removed four buffers:
57 cells.
