# Planted circuit faults

Each fault is a patch under tests/faults/ that signoff applies to a copy of the project, and each
must turn a passing row into a failing one.

| Fault | Slip | Row that catches it | Why that row |
|---|---|---|---|
| drv_bias_from_vdd | the driver's bias resistor on VDD instead of vddb | pd_nologic (pdown) | the driver keeps its bias in power-down, about 3 mA |
| drv_input_inductor | the driver's series input inductor ten times too large | gain (sparam) | the input is mismatched, 7.66 dB at fast_cold |
| drv_input_inductor_model | the same slip, release only | model_gain (model) | the fitted gain follows the chain's |
| reference_strap (out_pair) | the collector-to-base strap of the mirror reference drawn short | LVS of signoff/out_pair.toml | the reference is no longer a diode |

## Failure

The first choice for the fault seen through the model was C_ave ten times too large, which slows
the fitted averaging pole. bias_gen is drawn, so the slip has to be in its layout script as well as
in its schematic, or the extracted netlist that every chain row runs on does not change. The
script places the other capacitor columns and the npn rows against a band sized for the present
C_ave, and a band of ten times the area shorted node A to VSS (LVS: nodea and VSS shorted, then
missing capacitor plates), so the fault could not be built without redrawing the block.

## Fix

The model fault is a slip in a block that is simulated from its schematic, the driver's input
inductor. The row model_tau (fitted time constant under 10 ns, the wake budget of node A) stays in,
and a slower pole would fail it, but no planted fault exercises it.

A first version wrote the output match's first shunt capacitor ten times too wide (gain 6.7 dB at
fast_cold). The fault was caught, but its model bench took 13 minutes a corner in CI, because Pc
then lies 12 dB higher and the driver is driven hard in every chain run. A loss ahead of the
driver moves Pc as much but leaves every swing inside the chain as it is at Pc, so the fault's
runs take as long as the clean ones.

A trial with the DC block into the output-pair base written ten times too narrow cost
only 3.4 dB of gain at fast_cold (19.3 to 15.9 dB), which the gain rows do not catch, so that slip
was not used.

The input-inductor fault first failed the model's gain row, model_gain, through the gain that the
model bench fits from the chain. Under that row the fault reran the model bench at five corners,
about 20 minutes of CI, so it now fails the gain row of the sparam bench, whose runs take about two
minutes a corner. `signoff sim signoff/tahbias.toml sparam --corner fast_cold --schematic` on a
copy with the patch applied gave 7.66 dB against the 12 dB of the row. The same patch is listed a second
time as drv_input_inductor_model, failing model_gain, with release = true: it runs only under
`signoff run --release`, so the circuit fault that moves a figure of the model is still checked
before a release, but not in CI. That entry was not run here.
