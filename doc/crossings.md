# Crossings

The five corners of the lock pair slow transistors with cold and high-resistance passives, and
fast transistors with hot and low-resistance ones. The specification's ranges also allow the
other pairings, so we ran each block's shortest bench once at four crossings, on the schematic
and outside CI. Two of them showed a failure and are now corners of `signoff/liavga.toml`, so
every row runs there in CI. The other two stay in `benches/crossings.toml` for a rerun.

| crossing | MOS | VDD | temperature | rppd, MIM | why |
|---|---|---|---|---|---|
| ss_cold_bcs | ss | 1.08 V | -40 C | bcs | passives against transistors |
| ff_hot_wcs | ff | 1.08 V | 125 C | wcs | passives against transistors |
| ss_hot_bcs | ss | 1.08 V | 125 C | bcs | headroom of the tails and of the gm servo |
| ff_cold_wcs | ff | 1.32 V | -40 C | wcs | highest loop gain of the replica and CMFB loops |

Each run was `signoff sim CONFIG BENCH --corner C --schematic --samples 0`, one bench at a time:
`ac` for the core, `cmfb`, `replica`, `servo` and `startup` for the loops, and `hd3` at codes 0
and 4 for the headroom.

## First run

Run on the schematic before the two fixes below (the servo's PMOS at 96 um, 14 pF on VCTRL).

| figure | ss_cold_bcs | ff_hot_wcs | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|
| gain, code 0 (dB) | -0.38 | -0.17 | -0.63 | 0.06 |
| gain, code 4 (dB) | 12.16 | 11.53 | 11.05 | 12.64 |
| pm_cmfb, worst code (deg) | 60.5 | 63.9 | 66.1 | 54.8 |
| pm_replica, worst code (deg) | 71.9 | 83.6 | 87.0 | **49.2** |
| replica split (% of the drop) | 0.88 | 0.02 | 0.84 | -0.79 |
| pm_servo (deg) | 79.7 | 88.4 | 127.6 | 61.9 |
| servo DC loop gain (dB) | 22.8 | 19.4 | **3.7** | 35.9 |
| startup (us) | 26.2 | 35.6 | 18.5 | 49.9 |
| output CM error after startup (mV) | -3.9 | 0.3 | -4.4 | 5.6 |
| hd3, code 0 / code 4 (dBc) | -70.5 / -64.7 | -51.3 / -55.0 | -74.2 / -61.4 | -59.6 / -80.7 |

Two cases needed a fix:

- At ff_cold_wcs the replica loop's phase margin was 49.2 degrees at code 0, under pm_replica's
  50. Cold fast devices give the loop its highest gain, and the OTA's mirror pole sits near
  1 MHz. VCTRL's capacitor went from 14 to 20 pF.
- At ss_hot_bcs the gm servo had 3.7 dB of DC loop gain left, gm of M1 times a segment was 49
  against 55 to 63 elsewhere, and code 4 read 11.05 dB against its 11 dB limit. The tails
  need their largest current there, so the servo OTA's output sat at its floor to drive MX.
  MX was doubled to 192 um, which lifts VCX by about 0.1 V.

## After the fixes

ss_hot_bcs and ff_cold_wcs are corners of the sign-off run now. The figures below come from the
schematic sign-off over the seven corners (`signoff run signoff/liavga.toml`) for those two,
and from a second run of the same benches for the other two.

| figure | ss_cold_bcs | ff_hot_wcs | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|
| gain, code 0 (dB) | -0.33 | -0.10 | -0.33 | 0.09 |
| gain, code 4 (dB) | 12.19 | 11.57 | 11.25 | 12.65 |
| pm_cmfb, worst code (deg) | 60.5 | 63.8 | 66.0 | 55.1 |
| pm_replica, worst code (deg) | 77.0 | 85.7 | 88.3 | 58.9 |
| pm_servo (deg) | 72.3 | 81.7 | 89.5 | 54.8 |
| servo DC loop gain (dB) | 34.7 | 30.6 | 19.7 | 38.9 |
| startup (us) | 26.4 | 35.7 | 18.8 | 49.9 |
| output CM error after startup (mV) | -4.0 | 0.1 | -5.3 | 5.6 |
| hd3, code 0 / code 4 (dBc) | -70.4 / -65.1 | -50.9 / -54.6 | -75.0 / -59.3 | -59.6 / -81.4 |

Every row is met at the four crossings. The tightest margins are code 4 at ss_hot_bcs (0.25 dB
above 11 dB) and the hd3 of code 0 at ff_hot_wcs, where the pair's Vds margin is smallest.

## After the MS drain loop

MS's drain is now held at VOCM by `ms_ota` (`doc/notes/ms-drain-voltage.md`), so the two
crossings outside CI were run again with `signoff sim benches/crossings.toml` at commit
6f189d7, with the core extracted, for `ac`, `hd3`, `cmfb`, `replica`, `servo`, `startup` and
the new `drain` bench.

| figure | ss_cold_bcs | ff_hot_wcs |
|---|---|---|
| gain, code 0 (dB) | -0.22 | 0.06 |
| gain, code 4 (dB) | 12.21 | 11.65 |
| pm_cmfb, worst code (deg) | 61.1 | 64.4 |
| pm_replica, worst code (deg) | 76.6 | 85.6 |
| replica split, worst code (% of the drop) | 0.87 | 0.51 |
| replica midpoint, worst code (mV) | -1.51 | 1.91 |
| RS against V_S (mV) | -0.53 | 1.88 |
| MD against VOCM (mV) | -7.6 | 23.5 |
| pm_drain (deg) | 67.2 | 73.2 |
| pm_servo (deg) | 71.8 | 81.5 |
| startup (us) | 26.9 | 36.2 |
| output CM error after startup (mV) | -3.9 | 0.1 |
| hd3, code 0 / code 4 (dBc) | -73.5 / -65.3 | -52.3 / -55.4 |

Every row is met at both. At ff_hot_wcs ms_ota has its lowest gain (1.08 V, 125 C), so MD sits
23.5 mV above VOCM, which costs RS 1.9 mV of its 3 mV.
