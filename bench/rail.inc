* Rail and reference of the monitor benches
* The deck defines the source vsupply on node supply.

rsupply supply vdd 1
* Rail decoupling, 10 ns with the source resistance
cdecap vdd 0 10n

vrefsource refsource 0 {vref}
rref refsource vref 10k
