# MS away from the current density of M1 at the corners

MS took its current from the PMOS reference alone while the tails come from the NMOS
reference. The ratio of the two moved with the corner, and RS read 6.5 mV above V_S at
slow_cold and 9.4 mV below at fast_hot (replica bench).

Fix: the MS bias has a fixed part on VBP and a trim part on VCMFB, each one fifth of the
load parts, so MS follows the loads and through the CMFB the tails.

Later: MS's current now goes to MSN, one fifth of a tail, and the density is within about 1
% of M1's at every corner. The remaining offset of RS is from MS's drain voltage (note "RS
off V_S from the drain voltage of MS").
