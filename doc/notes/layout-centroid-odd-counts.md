# Gain groups off centre in the first array order

The first layout script split each kind of item into mirrored pairs and put the one odd
item of each kind in a run at the centre. With the groups at 4, 3.5, 5.5, 10.5 and 21.5 units
it printed centroids of -4.0 um (group 1), +4.6 um (group 2) and -1.7 um (group 3), so a
linear gradient across the 240 um array would move the gain steps apart.

The cause: only one item can sit on the centre, and three kinds had an odd count, more with
each half unit drawn as one four-column item.

Fix: a half unit is drawn as its two units in mirrored places, joined on a top track of its
own (H1 to H4), so it counts as a pair. One odd kind takes the centre and the others go in
zero-sum triples ({-1 -2 +3} against {+1 +2 -3}); a dummy takes the centre when the odd kinds
are even in number. Every kind now prints a centroid of 0.000 um.
