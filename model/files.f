model/model_pkg.sv
model/csp.sv
model/thresholds.sv
model/sinks.sv
model/lpf.sv
model/integrator.sv
model/ctrl.sv
model/hold.sv
model/channel.sv
