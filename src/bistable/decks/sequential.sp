* bistable sequential testbench: ${cell} at process ${process}, ${temperature} C
.lib "${model_library}" ${process}
.include "${netlist}"
.temp ${temperature}
.option nomod noinit

* supplies
Vvpwr vpwr 0 1.8
Vvgnd vgnd 0 0

* stimulus, every value set again before each run
${sources}

Xdut ${instance_ports} ${subckt}
Cload ${output_net} 0 1f
.end
