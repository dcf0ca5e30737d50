* GuardbandWatch arc deck: {{cell}} {{related_pin}} -> {{output_pin}} ({{timing_sense}}), corner {{corner}}
* {{contents}}
* Copy r{i}_{j} sees the related pin rise at slew index i into load index j, copy f{i}_{j} sees it
* fall; each starts from its own operating point. Loaded once per worker at the corner's nominal
* section; a sample changes each device's delvto in every copy.
* Largest step {{tmax_ps}} ps, reltol {{reltol}}. {{stop_note}}
.lib "{{model_lib}}" {{section}}
.temp {{temperature}}
.option klu reltol={{reltol}}{{autostop}}
{{netlist}}
Vsupply vsupply 0 {{supply}}
{{#slews}}
* slew index {{i}}: {{slew_ns}} ns in Liberty, ramp 0-100 % {{ramp_ns}} ns
{{sources}}
{{/slews}}
{{#copies}}
X{{tag}} {{pins}} {{cell}}
Cload{{tag}} out{{tag}} 0 {{load_pf}}p
{{/copies}}
{{#stops}}
.meas tran stop_{{tag}} when v(out{{tag}})={{level}} {{direction}}=1
{{/stops}}
.save {{saves}}
.tran {{tstep_ps}}p {{tstop_ns}}n 0 {{tmax_ps}}p
.end
