# Ringing of the auto-zero loops (az_ringing_fast, az_ringing_lowpower)

The row takes, for every auto-zero window whose largest excursion exceeds 50 mV, the swing back past the end value over the swing past it that follows the largest excursion, and allows 2 %. A swing past the end value under 1 mV reads 0. All runs below are schematic runs of the fast bench through `signoff sim signoff/skiaz.toml fast`, made in scratch copies of the tree with a diagnostic ideal constant-Vgs input switch in place of skiaz_tg, since the bootstrapped switch was being designed at the same time. The figure is the largest over vref 0.3, 0.9 and 1.4 V unless one vref is named.

## Attempt 1: lvt auto-zero short

With the common-mode loads, the wider slices and the equalizers, the largest ringing at ss_cold came from y1 dipping past its end value after the short closed and swinging back as a1 relaxed through the short (about 3 kOhm at ss_cold, so gm·R was well above the damping condition). A 10/0.15 µm nfet_01v8_lvt short lowered that resistance.

| Corner | before | after |
|---|---|---|
| tt (vref 0.9 V) | 201 % | 257 % |
| ss_cold | 237 to 368 % | 0 % |
| ff_hot | 76 to 351 % | 154 to 345 % |

ss_cold cleared, tt and ff_hot did not. The lvt short was later removed because it leaks when a far input drives the stored input below ground (doc/design_review.rst, IR5).

## Attempt 2: no later kick inside a window

At tt the remaining ringing came from kicks that arrive after a node has crossed its end value: the equalizers opened about 0.5 ns after their shorts had closed, and az2 closed 0.6 ns after az1 and kicked stage 1 through Cc2. The equalizer phases were taken ahead of the az drivers, and az2 was made to close right after az1 (az2x = nand(az1x, dzd) in the clock generator, 0.08 to 0.21 ns later).

| Corner | before | after |
|---|---|---|
| tt | 118 to 281 % | 210 to 220 % |
| ss_cold | 0 % | 15 to 293 % |
| ff_hot | 19 to 264 % | 187 to 191 % |

Stage 1's window no longer contains a closing edge, but the two loops now close within 0.2 ns of each other and exchange charge through Cc2, so the response of y1 is no longer monotonic after the common-mode step that the vref pin's recovery leaves.

## Attempt 3: stronger common-mode loads

The largest excursions in the later windows are common mode, so the loads were doubled and the cross inverter set to 0.85 of the self-shorted one, which lowers the common-mode gain.

| Corner | before | after |
|---|---|---|
| tt | 210 to 220 % | 73 to 74 % |
| ss_cold | 15 to 293 % | 32 to 51 % |
| ff_hot | 187 to 191 % | 110 to 114 % |

The differential gain fell with it (y2s - y2r at the strobe for 5 mV dropped from 176 to 116 mV at tt), and the row was still missed by a factor of 20 or more, so the loads were returned to their former size.

## What is left

With the present circuit (slices at 0.15 µm, standard-vt shorts 20/0.15 µm) the largest figures come from two cases. The first window of every run starts from the deck's far start with the stage inputs at 0 V, and the charge that a1 draws through Cc1 lifts the vref pin by about 300 mV. The pin recovers with the bench's 1 kOhm and about 1.1 pF (τ about 1.3 ns), and a1 follows it past its end value and back. In later windows the residue is a swing past the end value of 1 to 2 mV followed by a return of a fraction of a millivolt, as the slow common-mode recovery and stage 2's coupling through Cc2 finish after the loop itself has settled. Both are below what the loops' own damping sets: the loop-gain bench gives phase margins of 92° or more for every loop at every corner in both modes (benches/blocks/stage.md). The row stays in signoff/pending with its figures.

## Extracted core

With the core drawn, extracted and its bias node made quiet (doc/failures.md), the low-power bench at tt, vref 1.4 V reads 334 %, from y1s in the window after a far level. Its largest excursion is the output 160 mV above its end value as az1 closes; the short shares its charge with a1 within 0.13 ns and y1s lands 9.7 mV below the end value, then rises 34 mV above it while a1 is pulled back to trip, and decays from there with no further crossing. The row's reading takes that single return as the swing back, so the figure follows how far a1 and y1 are apart when the short closes (a1_close_mv and the closing_distance row), not an oscillation of the loop.
