# Power order

The chain has two supplies and an enable, and a radio may bring them up and down in any order.
The power_order bench runs the two orders that no other bench covers: VDD rising last while
VDD_LOGIC and EN are already high, and VDD_LOGIC falling together with EN while the chain is awake.
Every other order is held by the burst, burst_low and pdown benches.

## Testbench

benches/power_order.sp runs two records on the whole chain, one at −10 dBm available input and one
at Pc, which is 4 dBm less the small-signal gain from an ac analysis of the awake chain at the same
corner, as in the compress bench. The RF source and the load are 50 Ω, and EN is driven through
1 kΩ. Each record holds the three cases in turn:

| Time | Case | Figures (suffix _low_ or _pc_ for the record) |
|---|---|---|
| 0 to 1 ns | VDD at 0 V, VDD_LOGIC and EN high, RF on | |
| 1 to 11 ns | VDD rises to its corner value (case 3) | vce_on_vdd, lv_vmax_vdd, lv_vmin_vdd, veb_rev_vdd |
| 11 to 67 ns | the chain settles | wake, pout, idd, drift_idd, drift_pout over the last two 5 ns windows |
| 67 to 77 ns | VDD_LOGIC and EN fall together to 0 V (cases 1 and 2) | vce_on_logic, lv_vmax_logic, lv_vmin_logic, veb_rev_logic, ref_logic |
| 77 to 135 ns | the chain powers down | vddb_end, idd_end |

EN follows its logic supply down, as it would from a gate on that supply, so its edge in cases 1
and 2 is the 10 ns fall of VDD_LOGIC rather than 100 ps. The chain transient is 270 ns per corner.
The post script, benches/power_order.py, takes the case boundaries from the waveforms: VDD is up
when it reaches 98% of its final value, and the collapse starts when VDD_LOGIC leaves 99% of its
starting value. It fails unless two 5 ns windows fit between the two, and unless the record ends
with vddb under 10% of VDD and the supply current under 1% of its settled value, so that no case is
cut short. Below 10% of VDD nothing on the rail conducts, but the gate of the PMOS mirror in
bias_gen keeps following vddb down (section Findings).

The stress figures use the definitions of the burst bench: the largest collector-emitter voltage
of any HBT while it conducts (the devices and thresholds of tahbias.waveform), the largest voltage
across any sg13_lv device, and the largest reverse emitter-base voltage. lv_vmin is the lowest
voltage on any terminal of an sg13_lv device, lv_vmin_switches the same over the devices of pd_sw
alone. ref_logic is the largest current into the reference through R_ave, (avep − ref)/50 Ω,
during the collapse. The rows take the worst of both records:

| Row | Figure | Limit |
|---|---|---|
| logic_loss_vce_max | logic_loss_vce_max_v | ≤ 1.5 V |
| logic_loss_lv_vmin | logic_loss_lv_vmin_v | ≥ −0.3 V |
| power_order_vce_max | vdd_last_vce_max_v | ≤ 1.5 V |

A run at tt takes 219 s of CPU (`signoff sim` with the bench, both records and the post script).

RESULTS
