# pelsupplymod

A 1.2 V second-order 1-bit switched-capacitor delta-sigma modulator on IHP SG13G2: the supply and
thermal monitor channel of a processor. 20 kHz band, OSR 128, fs = 5.12 MHz, one bit a cycle on
DOUT; main figure SNDR >= 74 dB at -6 dBFS. The loop is the feed-forward MOD2 with extra input
feed-in (R. Schreier, "Second and Higher-Order Delta-Sigma Modulators", section "Topological Variant
— Feed-Forward with Extra Input Feed-In"): STF = 1 and NTF = (1 - z^-1)^2, so neither integrator
carries the input's DC, which keeps the swing small at 1.08 V. A production self-test applies two
DC levels from an on-chip divider (TEST, TSEL). Every analog block is transistors on the kit's
sg13_lv MOS, cap_cmim and rppd.

## Block diagram

```
            VREFP VREFN           VCM  IBIAS              CLK
              |     |              |     |                 |
            +-------+-+        +---+-----+--+         +----+----+
            | tdiv    |tp,tn   | bias       |vcmi     | clkgen  | ph1 ph1d ph2 ph2d (+ bars)
            | rppd 1/4|---+    | mirrors,   |vcmo     +---------+
            | and 3/4 |   |    | rppd taps  |ib1,ib2       |
            +---------+   |    +------------+              |
 INP ---+-----------------+-----------+                     |
 INN ---|  +----------------------+   |  +-------------+    |     +------------------+
        +->| int1  Cs1 1.1p        |x1 +->| int2  Cs2    |x2  |     | ffsum 1 : 8 : 10 |
 TEST-+    | (u - v) -> OTA1, Ci1  |---+->| x1 -> OTA2   |----+---->| u + 8 x1 + 10 x2 |
 TSEL-+ -> | 4.4p  k1 = 0.25       |   |  | Ci2 k2 = 0.4 |    |     | reset to vcmi    |
 (selgate) +----------^-----------+    |  +--------------+    |     +--------+---------+
                      | da, db (VREFP/VREFN onto Cs1)     +---------------->| sum
                +-----+-----+    q, qb, ready   +---------+----------+      |
                | dacgate   |<------------------| comp: StrongARM,   |<-----+
                | ph2d&rdy  |                   | inverters, NAND SR |----------> DOUT
                +-----------+                   +--------------------+
```

x1[n+1] = x1[n] + k1 (u[n] - v[n]); x2[n+1] = x2[n] + k2 x1[n]; v[n] = sgn(u[n] + 8 x1[n] + 10 x2[n]).
Ports, levels, phases and signs of every block: [docs/blocks.md](docs/blocks.md).

## Results

<!-- results:begin -->
<!-- results:end -->

## Set-up and use

On a fresh machine of this kind (Debian, with the tools below on PATH and the kit in $PDK_ROOT):

    make          # netlists from the xschem schematics, then the main job: the modulator at tt fed
                  # +0.5 FS DC and a -6 dBFS sine; prints the mean output and the bitstream's figures
                  # and writes docs/img/main_tt.png
    make test     # everything from source, the project's own tests, then `signoff run` whole on each
                  # configuration in signoff/, and prints signoff/pending (.ci/run calls this)

`.ci/run` installs what the build imports (Debian's python3-venv, -numpy, -scipy, -matplotlib) and
runs `make test`; it passes from a clean clone with an empty HOME. Tools the project needs:

- `signoff`, the project's sign-off command (`signoff help`). It runs the benches at the corners of
  the specification and holds each figure to its limit. Only its last line `SIGNOFF PASS` is signed
  off; `SIGNOFF OPEN` means every failure is on the pending list, which is not a sign-off.
- ngspice 45 with the kit's OSDI models, xschem (netlists of the leaf cells), GNU make, Python 3.
- The IHP SG13G2 kit under $PDK_ROOT/ihp-sg13g2. A missing PDK_ROOT, tool or netlist stops the build
  with a message and a non-zero exit.

While working, one bench at one corner: `signoff sim signoff/pelsupplymod.toml BENCH --corner tt`.

## Layout of the repository

| path | what |
|---|---|
| xschem/ | leaf cells: ota1, ota2, comp, clkgen, dacgate, selgate, bias, swboot, swn, swnl, swp, swt, tdiv (schematic and symbol; each device's size with its reason beside it) |
| spice/ | hand-written levels above them: int1, int2, ffsum and the top, pelsupplymod |
| benches/ | plain ngspice decks, one a figure group; mod_pins.inc drives the chip's pins as "Architecture and budgets", section 2, states |
| meas/ | the project's measurements (post scripts of the benches), with tests in tests/ |
| signoff/ | the sign-off configuration, the locked limits (a copy, never edited) and the pending list |
| tests/ | unit tests of meas/, test inputs (tests/cases/), planted faults (tests/faults/) |
| tools/ | the main job, the port check of the netlists, and results.py, which writes the results tables of README.md and docs/datasheet.md from a whole sign-off run |
| docs/ | blocks and interfaces, datasheet, design notes, review table; doc/ the second review round |
