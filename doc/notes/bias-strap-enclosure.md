# Bias layout failing TV2.d at the decoupling straps

## 1 Failure

The first drawing of phalf_bias gave two DRC errors in `signoff run signoff/phalf_bias.toml --only
drc,lvs`, both TV2.d (TopMetal2 enclosure of TopVia2 at least 0.5 um), at the lower ends of the
TopMetal2 straps over the VCMO and VCMI capacitor columns, (17.5, 1.575) and (78.6, 1.575).

## 2 Cause

Each strap ended 1.5 um above the cell's lower edge, while its lowest TopVia2 sits 2.1 um above it and
is 0.9 um wide. The strap enclosed that via by only 0.15 um at its end.

## 3 Fix

Both straps now run down to 1.0 um above the lower edge, which encloses the lowest TopVia2 by 0.65 um.
DRC then ended with no error.
