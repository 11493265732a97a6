# P-to-N coupling in the first common-centroid array

## 1 Failure

The first common-centroid map of integrator 1 mixed P and N units of C_A in every inner row. Its
extraction had equal P/N pairs, but it coupled each P plate to its own partner: 46.4 fF from OUTP to
OUTN and 48.1 fF from SP to SN, against 5.0 fF and 3.2 fF in the mirrored drawing. The wiring came to
1547.7 fF against 802.2 fF for the mirrored drawing. The figures come from `signoff run
signoff/phalf_integrator1.toml --only drc,lvs,pex` on the working drawing, read from its extracted
netlist.

## 2 Cause

Every track ran the whole row. In a mixed row the OUTN track on Metal4 passed under the Metal5 bottom
plates of the OUTP units, and the SN track of one row on TopMetal2 lay 2 um from the SP track of the
row above. The coupling is symmetric, so it leaves supply rejection alone, but it loads OTA1's output
differentially and lowers the feedback factor at the summing nodes.

## 3 Fix

C_A now keeps one side to a row. Its P units fill the row above the middle one and three places of the
lowest inner row, and the N units fill their images. A coefficient's P units at heights -2 and +1 (in
rows from the centre) sum to zero when the +1 row holds twice as many, so 3 and 6 units of C_A, and
1 and 2 pieces of K2 in integrator 2, keep the centroid at the centre. The split coefficients share
the rest of the outer rows and the middle row. Each track now runs from its farthest piece to its line
only, and the Metal4 tracks lie 1.0 to 3.0 um apart instead of 0.8 um.

The table below gives the same extraction for the mirrored drawing (`signoff extract
signoff/phalf_integrator1.toml` on it) and for the three steps of the common-centroid one. The drawing as committed is the last column.

| Figure | Mirrored | Mixed rows | One side a row | Tracks trimmed |
|---|---|---|---|---|
| OUTP-OUTN | 5.0 fF | 46.4 fF | 10.0 fF | 10.0 fF |
| SP-SN | 3.2 fF | 48.1 fF | 6.4 fF | 6.4 fF |
| OUTP, all | 160.2 fF | 195.3 fF | 151.0 fF | 137.8 fF |
| SP, all | 107.4 fF | 152.4 fF | 112.5 fF | 105.0 fF |
| Wiring | 802.2 fF | 1547.7 fF | 1449.4 fF | 1271.5 fF |
