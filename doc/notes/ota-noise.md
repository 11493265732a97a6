# Output noise over its limit

## 1 Failure

The noise row allows 150 uVrms at the output at tt, integrated from 10 Hz to 4 MHz. The noise bench
estimates it from kT/C of every switched capacitor, from each OTA's wideband noise in each phase folded
by sampling, and from each OTA's flicker noise shaped by its transfer to the output. The three recorded
attempts give the figures below, each with the completed estimate. Each attempt has its own record. The
third attempt reads 170.8 uV in the present design, whose PB sources were widened afterwards.

| Attempt | OTA | noise_uvrms at tt | OTA part | Power at tt |
|---|---|---|---|---|
| 1 | first cut, Cc 1.5 pF | 260.1 uV | 242.9 uV | |
| 2 | reworked, Cc 2 pF | 215.1 uV | 193.9 uV | 1.073 mW |
| 3 | Cc 5 pF, 175 uA tail | 170.3 uV | 142.7 uV | 1.348 mW |

kT/C of the chosen capacitors (0.5 pF units) is 93.0 uV, so all OTA noise may take 117.7 uV rss.

## 2 Flicker noise in the estimate

The kit's MOS flicker noise goes as exactly 1/f. For each OTA in each phase, the .noise spectrum of the
bench's deck is fitted between 10 and 500 kHz as A/f^2 + K/f + W, where A/f^2 is the input pair's gate
current integrated on the deck's feedback capacitor (about 1 uV at the output as charge noise, left out).
K/f is weighted by |H(f)|^2 of its model source (the charge of a transfer phase, or the error on a held
output) and integrated from 10 Hz to 4 MHz. The parts are added as powers, also the two phases of one
OTA. With the third attempt the flicker noise adds 30.1 uV, most of it (27.1 uV) from OTA1 in its transfer
phase, whose input noise reaches the output with a DC gain of (K1 + K4)/K4 = 2. OTA2's flicker noise in its
hold phase is shaped by the loop to a high pass and gives 10.8 uV.

## 3 Floor

OTA2 in its hold phase (P2), whose output is the filter output that is read, sets the figure. Its noise
splits into three parts, which the .noise runs of the attempts follow.

- The first stage's in-band part goes as 2 gamma (1 + gm3/gm1) kT/(beta Cc). It falls with Cc and with
  beta, and not with gm1 at a fixed Cc. From attempt 2 to attempt 3 (Cc from 2 to 5 pF) it fell from 111
  to 78 uV, while the pair's gate capacitance grew from 0.78 to 1.23 pF (beta in hold from 0.79 to 0.70).
- The output stage goes as (1 + sum gm / gm7) kT/C_L, with C_L near 2.5 pF for OTA2 in P2. It gives
  85 uV in attempt 3 (drivers 54, PMOS sources 66 uV), against 93 uV in attempt 2. Lower-gm PMOS
  sources (l=1.5u) took 2.7 uV off the figure, but the settle bench then read 1.32 % at ss_cold and
  -40 C.
- The nulling resistor goes as Rz gm7 kT/C_L. It gives 54 uV at 650 Ohm (1/gm7 is 600 Ohm). Less
  resistance leaves the OTA under 60 degrees at 85 C.

A larger Miller capacitor costs loop bandwidth unless the tail current grows with it. At 5 pF and 175 uA
the lowest loop crossing is 18.8 MHz (ss_cold, 85 C), and the settle bench still holds. Going to 6 pF
gained only 1 uV. The output-stage part is tied to C_L, which the filter fixes, so more current does not
lower it. The OTA part of 142.7 uV stays above the 117.7 uV that kT/C leaves, and the row is out of reach
in this architecture with 0.5 pF units.

Larger units of about 0.6 pF would bring kT/C near 85 uV and raise C_L. They were not tried, because
they change the drawn integrator 1 and every transient row.
