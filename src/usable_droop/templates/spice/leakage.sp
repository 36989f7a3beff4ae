* usable-droop leakage of ${cell} (${kind} netlist), corner ${corner}, ${temperature} C.
* Rendered by usable_droop.leakage from templates/spice/leakage.sp. Each rail a DC source at its voltage
* (wells on their rails, as usable_droop.decks.hookup ties them), each input a DC source; per state of the
* kit's leakage_power groups the inputs are set (alter), the DC operating point solved (op), and each
* rail source's current printed after a marker line. The model library's section ${corner}:
${models}
.include "${netlist}"
.temp ${temperature}
* gmin (ngspice's conductance across every junction) far below its default 1e-12 S: at 1.8 V the default
* adds about 1.8 pA a node, the size of the leakage itself (usable_droop.leakage says what was measured).
.option gmin=${gmin}
${rails}
${inputs}
X1 ${ports} ${subckt}
.control
set num_threads=1
${states}
echo "usable-droop: leakage done"
.endc
.end
