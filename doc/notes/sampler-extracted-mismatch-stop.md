# Sampler: a mismatch run stops on the extracted netlist

With the extracted sampler in signoff/magvoc.toml, `signoff sim signoff/magvoc.toml sampler
--corner tt --samples 30` measured 59 of its 60 runs. Sample 18 at V_OC 0.9 V stopped with
"Timestep too small" at 100.003 ms, three microseconds after P1 falls, naming the node cell.
The other 59 runs are within vmref_mismatch, the worst at -0.693 % (V_OC 1.3 V).

The schematic had the same kind of stop at another sample (V_OC 1.3 V, sample 20), and an
earlier draft of the layout, which differed only in the plate3 straps, ran all 60. The stop
moves with small changes to the netlist, so we take it for the bench's numerics at the P1 and P2
edges rather than for a fault of the drawn sampler. The cause is not settled, and the row stays
open in signoff/pending until every sample runs.
