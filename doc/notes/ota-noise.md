# Output noise over its limit

## 1 Failure

The noise row allows 150 uVrms at the output at tt, integrated from 10 Hz to 4 MHz. The noise bench
estimates it from kT/C of every switched capacitor, from each OTA's wideband noise in each phase folded
by sampling, and from each OTA's flicker noise shaped by its transfer to the output. Each attempt has its
own record. The table gives each attempt's completed estimate, recorded with it, and its corrected
estimate, which integrates each OTA part's flicker-free density over the whole swept band and takes the
capacitors around each OTA from block runs (noise bench at tt, OTA schematic, integrator 1 extracted).

| Attempt | OTA | Completed estimate | Corrected estimate | Corrected OTA part | Power at tt |
|---|---|---|---|---|---|
| 1 | first cut, Cc 1.5 pF | 260.1 uV | 240.5 uV | 221.8 uV | |
| 2 | reworked, Cc 2 pF | 215.1 uV | 214.8 uV | 193.6 uV | 1.073 mW |
| 3 | Cc 5 pF, 175 uA tail | 170.3 uV | 182.3 uV | 156.8 uV | 1.348 mW |
| present | attempt 3 with the PB sources at 24 um | 170.8 uV | 182.8 uV | 157.4 uV | |

kT/C of the chosen capacitors (0.5 pF units) is 93.0 uV, so all OTA noise may take 117.7 uV rss.

With the OTA and both integrators drawn and extracted, the same bench reads 179.5 uV for the present
design, of which 153.6 uV is the OTA part and 92.9 uV kT/C (noise bench at tt in the datasheet run of
2026-12-25, commit 7cff7c9).

The completed estimates took each OTA part as its density at 2 MHz times (pi/2) times its -3 dB
frequency. That holds for a single pole only. The spectra of the third OTA rise toward the loop's
crossing before they fall (OTA1 in P1 from 8.6 nV/rtHz at 2 MHz to 10.8 nV/rtHz at 42 MHz), so the
formula read 7 to 15 % low in rms there, while the first cut's spectra fall faster than one pole and
read high. The design-failure note Output noise folded as a single pole gives the cause and the fix.

## 2 Flicker noise in the estimate

The kit's MOS flicker noise goes as exactly 1/f. For each OTA in each phase, the .noise spectrum of the
bench's deck is fitted between 10 and 500 kHz as A/f^2 + K/f + W, where A/f^2 is the input pair's gate
current integrated on the deck's feedback capacitor (about 1 uV at the output as charge noise, left out).
K/f is weighted by |H(f)|^2 of its model source (the charge of a transfer phase, or the error on a held
output) and integrated from 10 Hz to 4 MHz. The parts are added as powers, also the two phases of one
OTA. In the present design the flicker noise adds 30.2 uV, most of it (27.2 uV) from OTA1 in its
transfer phase, whose input noise reaches the output with a DC gain of (K1 + K4)/K4 = 2. OTA2's flicker
noise in its hold phase is shaped by the loop to a high pass and gives 10.9 uV. The wideband part of each
spectrum is what is left once the fitted share of A/f^2 + K/f is taken off at every frequency, because
the loop shapes the pair's flicker and white noise alike.

## 3 Floor

OTA2 in its hold phase (P2), whose output is the filter output that is read, sets the figure: 131.9 uV
of the 157.4 uV OTA part in the present design. Its noise splits into three parts, which the per-device
.noise runs of attempts 2 and 3 follow (integrated above 0.3 MHz, with the typed capacitors of those
decks).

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
lower it. The corrected OTA part of 157.4 uV (156.8 uV as attempt 3 was recorded) stays above the
117.7 uV that kT/C leaves, and the row is out of reach in this architecture with 0.5 pF units.

Larger units of about 0.6 pF would bring kT/C near 85 uV and raise C_L. They were not tried, because
they change the drawn integrator 1 and every transient row.

## 4 Limits of the estimate

The noise deck joins each OTA to its capacitors without the switches, so its spectra run to 100 GHz.
In the present design 15 to 22 % of each part's variance lies above 1 GHz and 23 to 33 % above 300 MHz.
In the filter the sampling branches put switch resistance in series with the capacitors (about 1 kOhm
with K5's 0.75 pF), which would limit that part. The estimate counts the whole swept band, so in this
respect it reads high.

A transfer phase's part is taken to the output through the charge that leaves with the switched plates,
C_A (1 - beta_transfer/beta_hold) times the output noise, with beta from the capacitors and the
summing-node parasitic. The OTA's input capacitance (1.5 pF per side at 3 MHz, from the model bench)
also sits on the summing node, but the pair's noise source lies in series with it, so it is not a plain
capacitor in that ratio. Were it one, OTA1's part in P2 would fall by a factor of 0.79 and OTA2's in P1
by 0.38, and the total to about 176 uV. Neither effect brings the row within 150 uV, and neither is
taken into the figure.
