# Sampler: tap kicked by the switch edges

At the P2 edges S2's middle node and the channel of its tie (0.3 by 32 um) trade charge with
T985, whose only other load was the string (0.67 Mohm) and a few junctions. At fast_hot,
V_OC 1.3 V, T985 dipped to 0.84 V when P2 fell and rose to 1.87 V, 0.58 V above VDD, when P2
rose. That forward-biases every junction on the tap against the wells on VDD, and S1's middle
node follows the tap through its tie.

A 1 pF MIM unit from T985 to VSS now takes the charge. The same run shows at most 15 mV of kick,
and the tap still settles with a time constant of about 0.7 us.
