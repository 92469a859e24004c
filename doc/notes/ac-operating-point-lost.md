# Operating point lost in one mismatch sample

In the ac bench at fast_hot, sample 14, code 3 came out at 18.3 dB. The operating point there
had VBN at -1.5e14 V and no current in any branch, yet ngspice went on to the AC run without
an error, after gmin stepping. The other codes of that sample, and the other samples, were
normal. Splitting RF (190 um of rppd) into four segments gave a normal operating point in a
trial, but a single case does not show that RF is the cause.

Open: the ac bench does not check the operating point it measures from. A check on VBN or on
the tail current would turn such a sample into a failure instead of a stray gain.

In the clean-clone CI run at commit 6f189d7, after `ms_ota` added a fourth loop, the ac bench at
slow_cold, mismatch sample 28, found one code's operating point only through ngspice's
transient fallback, after gmin and source stepping failed, and signoff notes it. That sample
read 5 gates in range and gains of -0.17 to 12.43 dB with steps of 3.04 to 3.27 dB, in line
with the other samples. We have not found why that sample needed the fallback, and no nodeset
was added.
