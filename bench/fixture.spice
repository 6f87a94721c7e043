* board side of every bench: bond wires, external reference and source impedances

.subckt bond_wire chip board
lwire chip mid 1n
rwire mid board 0.1
.ends bond_wire

* avss is the reference node, so ground bounce shows as bounce on the other pads
.subckt board_supplies avdd dvdd vref avss
vavdd avdd_board 0 {vdd}
xavdd avdd avdd_board bond_wire
vdvdd dvdd_board 0 {dvdd}
xdvdd dvdd dvdd_board bond_wire
ravss avss 0 1m

vvref vref_source 0 {vref}
rvref_source vref_source vref_ext 1
cvref_ext vref_ext vref_ext_esl 1u
lvref_esl vref_ext_esl vref_ext_esr 0.5n
rvref_esr vref_ext_esr 0 20m
xvref vref vref_ext bond_wire
.ends board_supplies

* 50 ohm digital or clock source with 100 ps edges; pulses=0 runs on
.subckt digital_source out vhigh=1.2 delay=0 width=1 period=2 pulses=0
vsource in 0 pulse(0 {vhigh} {delay} 100p 100p {width} {period} {pulses})
rsource in out 50
.ends digital_source
