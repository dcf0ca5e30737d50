* GuardbandWatch arc deck: {{cell}}, arcs {{arcs}}, corner {{corner}}
* {{contents}}
* Copy a{k}r{i}_{j} of arc k sees its related pin rise at slew index i into load index j, a{k}f{i}_{j} sees it
* fall; each starts from its own operating point. Loaded once per worker at the corner's nominal
* section; a sample changes each device's delvto in every copy.
* Largest step {{tmax_ps}} ps, reltol {{reltol}}. {{stop_note}}
.lib "{{model_lib}}" {{section}}
.temp {{temperature}}
.option klu reltol={{reltol}}{{autostop}}
{{netlist}}
Vsupply vsupply 0 {{supply}}
{{#slews}}
* arc {{arc}}, slew index {{i}}: {{slew_ns}} ns in Liberty, ramp 0-100 % {{ramp_ns}} ns
{{sources}}
{{/slews}}
{{#copies}}
X{{tag}} {{pins}} {{cell}}
Cload{{tag}} out{{tag}} 0 {{load_pf}}p
{{/copies}}
* Input pin capacitance: a zero-volt source in series with the related pin of the copies at slew
* index 3, load index 3 of each arc; its current (into the pin) is integrated over the input ramp.
{{#senses}}
{{source}} {{from}} {{to}} 0
{{/senses}}
{{#ramp_ends}}
.meas tran rampend_{{tag}} find v({{node}}) at={{at_ns}}n
{{/ramp_ends}}
{{#stops}}
.meas tran stop_{{tag}} when v(out{{tag}})={{level}} {{direction}}=1
{{/stops}}
.save {{saves}}
.tran {{tstep_ps}}p {{tstop_ns}}n 0 {{tmax_ps}}p
.end
