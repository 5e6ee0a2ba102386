# Bandwidth stretch attempts

Each file is one sizing tried on the way to 250 MHz at every corner, in the order it was run
on 2026-12-25. Unless a file says otherwise, the figures come from the core's schematic with
the stated sizes and the wiring capacitors that extraction had found on the previous drawing
of the core, among the three other extracted leaves:

```
signoff sim benches/stretch.toml ac loop -D core=CANDIDATE.spice --corner CORNERS --samples 0 -j 3
```

That estimate came within 1 % of the extracted bandwidth and 0.6 degrees of the extracted phase
margin on the core as it was (291.8 against 291.6 MHz at tt, 213.9 against 212.9 MHz at ss_hot).
The sizes not named in a file are those of the previous core: saturated halves w=60 l=0.15
nf=6, triode halves w=40 l=0.5 nf=4, 40 tail units, stage 2 at 100 uA (w=10), stage 3 at
500 uA, Cc1 300 fF (12.2 um), Cc2 345 fF (13 um), Cf 108 fF (7.2 um), Rc1 and Rc2 100 ohm.
The design that was kept is the last file.
