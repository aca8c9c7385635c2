# tahbias

tahbias is an adaptively biased 5.8 GHz power-amplifier driver in IHP SG13G2 for the transmitter
of a burst-mode sensor radio. It gives +4 dBm at 1 dB compression from a 2.0 V supply. Its bias
follows the input level, so that 10 dB below full power it draws less than half of its full-power
current, and it wakes from power-down within 150 ns. Inductors are lumped models with a Q of 12 at
5.8 GHz and sit outside the drawn core.

```
            +------+   dcol  +-----------+  base  +----------+  col  +-----------+
  RFIN -----| drv  |----+----| match_int |--------| out_pair |-------| match_out |----- RFOUT
            +------+    |    +-----------+        +----------+       +-----------+
                 ^      |                              ^ ref
                 |      |    +----------+  node A      |
                 |      +----| bias_gen |--------------+
                 |           +----------+
                 |  vddb          ^ vddb, dete, clamps
                 |           +----------+
  EN, VDD_LOGIC -+-----------|  pd_sw   |
                             +----------+
```

The driver (drv) is a common-emitter npn13G2 stage with shunt feedback and a 1:10 mirror bias.
A resistively loaded interstage (match_int) feeds a stacked npn13G2 cascode (out_pair) whose
output current is set through a 1:32 mirror. A two-section low-pass L-C network (match_out)
matches the collector to 50 Ω. The adaptive bias generator (bias_gen) rectifies the driver
collector swing in a degenerated npn13G2 detector, mirrors that current four times into node A,
averages it there, and feeds it to the output-pair mirror reference. pd_sw switches the bias rail
vddb, clamps the bias nodes and cuts the detector in power-down, which is also its state when
VDD_LOGIC is absent.

## Ports

| Port | Type | Range | Function |
|---|---|---|---|
| RFIN | input | 50 Ω | RF input, AC-coupled |
| RFOUT | output | 50 Ω | RF output, AC-coupled |
| EN | input | 0 to VDD_LOGIC | high wakes the driver |
| VDD | supply | 1.9 to 2.1 V | every RF and bias current |
| VDD_LOGIC | supply | 1.08 to 1.32 V | enable input only |
| VSS | ground | | |
| VBADJ | test | | Vb reference of bias_gen, left open in use |

## Results

RESULTS_TABLE

## Running it

signoff, the project's sign-off command, must be installed; the project needs it and does not
carry it. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that every failing item is on the list of open items in signoff/pending, which CI prints.

```
make compress        # the whole chain at typical: gain, compression point, back-off current
make test            # the measurement code's tests
```

`make sparam`, `make burst`, `make pdown` and `make pd_sw` run the other benches at one corner
(`CORNER=slow_cold`, for example). `make signoff` runs the whole sign-off at every corner with the
mismatch samples, and `.ci/run` installs the Python packages, runs the tests and the whole
sign-off, and prints the open items. CI_TIME

## Layout of the repository

| Path | Contents |
|---|---|
| design/ | one SPICE subcircuit a block, and tahbias.spice with the instances only |
| benches/ | ngspice decks and the Python scripts that print their figures |
| tahbias/ | measurement code: tones, compression, stability, settling |
| tests/ | tests of the measurement code |
| signoff/ | the sign-off configuration, the locked rows and corners, and the open items |
| doc/ | design review table and design notes |
