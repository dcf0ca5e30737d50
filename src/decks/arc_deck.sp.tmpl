* GuardbandWatch arc deck: {{cell}} {{related_pin}} -> {{output_pin}} ({{timing_sense}}), corner {{corner}}
* Every grid point of the arc in one deck, both edges: copy r{i}_{j} sees the related pin rise,
* copy f{i}_{j} sees it fall; each starts from its own operating point.
* Loaded once per worker at the corner's nominal section; samples change each device's delvto.
.lib "{{model_lib}}" {{section}}
.temp {{temperature}}
.option klu reltol={{reltol}}
{{netlist}}
Vsupply vsupply 0 {{supply}}
{{#slews}}
* slew index {{i}}: {{slew_ns}} ns in Liberty, ramp 0-100 % {{ramp_ns}} ns
Vinr{{i}} inr{{i}} 0 PWL({{rise_pwl}})
Vinf{{i}} inf{{i}} 0 PWL({{fall_pwl}})
{{/slews}}
{{#points}}
Xr{{i}}_{{j}} {{pins_r}} {{cell}}
Cloadr{{i}}_{{j}} outr{{i}}_{{j}} 0 {{load_pf}}p
Xf{{i}}_{{j}} {{pins_f}} {{cell}}
Cloadf{{i}}_{{j}} outf{{i}}_{{j}} 0 {{load_pf}}p
{{/points}}
.save {{saves}}
.tran {{tstep_ps}}p {{tstop_ns}}n 0 {{tmax_ps}}p
.end
