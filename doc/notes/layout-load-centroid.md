# Load segments not on a common centroid

The first layout drew the six load segments as P N N P P N. That puts OUTP's segments at
columns 0, 3 and 4 and OUTN's at 1, 2 and 5: their centroids lie a third of a column
(0.67 um) apart, so a gradient across the loads reads as an offset at the output.

The cause: three segments a side cannot be mirrored in six columns; two odd counts need a
seventh column in the middle.

Fix: the loads are drawn N P P - N N P with a dummy segment on VSS in the centre, both
sides at 0.000 um.
