# Gain groups off centre in the first array order

The first layout script split each kind of item into mirrored pairs and put the one odd
item of each kind in a run at the centre. With the groups at 4, 3.5, 5.5, 10.5 and 21.5 units
it printed centroids of -4.0 um (group 1), +4.6 um (group 2) and -1.7 um (group 3), so a
linear gradient across the 240 um array would move the gain steps apart.

The cause: only one item can sit on the centre, and three kinds had an odd count, more with
each half unit drawn as one four-column item.

Fix: a half unit is drawn as its two units in mirrored places, joined on a top track of its
own (H1 to H4), so it counts as a pair. One odd kind takes the centre and the others go in
pairs of zero-sum triples ({-1 -2 +3} against {+1 +2 -3}, then {-a -a-1 +2a+1} on the lowest
free a, with the slots between filled by mirrored pairs); a dummy takes the centre when the
odd kinds are even in number. Every kind now prints a centroid of 0.000 um, and still does
with group counts moved by a unit either way (5, 3, 5, 11, 21 and 3, 3.5, 6.5, 11, 22 tried).
A first try at the second triple, {-4 -5 +6}, summed to -3 and left groups 2 and 4 off
centre; the printed centroids showed it.
