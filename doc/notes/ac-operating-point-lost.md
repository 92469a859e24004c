# Operating point lost in one mismatch sample

In the ac bench at fast_hot, sample 14, code 3 came out at 18.3 dB. The operating point there
had VBN at -1.5e14 V and no current in any branch, yet ngspice went on to the AC run without
an error, after gmin stepping. The other codes of that sample, and the other samples, were
normal. Splitting RF (190 um of rppd) into four segments gave a normal operating point in a
trial, but a single case does not show that RF is the cause.

Open: the ac bench does not check the operating point it measures from. A check on VBN or on
the tail current would turn such a sample into a failure instead of a stray gain.
