# Phase sequencer views

SEQ_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SEQ_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
SEQ_DONT_USE := -dont_use *lpflow* -dont_use *probe*

# Power-gating and probe cells are kept out of the mapping, and every
# port-to-port connection gets a buffer, so the SPICE view has no aliases.
SEQ_YOSYS := read_slang rtl/phase_seq.sv; \
	synth -top phase_seq -flatten; \
	dfflibmap $(SEQ_DONT_USE) -liberty $(SEQ_LIB); \
	abc $(SEQ_DONT_USE) -liberty $(SEQ_LIB); \
	opt_clean -purge; \
	insbuf -buf sky130_fd_sc_hd__buf_2 A X; \
	hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
	splitnets -ports; \
	opt_clean -purge; \
	tee -o build/seq/phase_seq_stat.txt stat -liberty $(SEQ_LIB); \
	write_verilog -noattr -noexpr build/seq/phase_seq_gl.v

.PHONY: seq
all: seq
seq: build/seq/phase_seq.vvp build/seq/phase_seq_gl.spice

# compile the co-simulation model
build/seq/phase_seq.vvp: rtl/phase_seq.sv rtl/phase_seq_cosim.sv
	@mkdir -p build/seq
	iverilog -g2012 -s phase_seq_cosim -o $@ $^

# synthesise to kit cells
build/seq/phase_seq_gl.v: rtl/phase_seq.sv
	@mkdir -p build/seq
	TMPDIR=/tmp yosys -q -l build/seq/phase_seq_yosys.log -p '$(SEQ_YOSYS)'
	@test -s $@

# convert to a transistor-level view
build/seq/phase_seq_gl.spice: build/seq/phase_seq_gl.v scripts/gl_to_spice.py
	python3 scripts/gl_to_spice.py --cells $(SEQ_CELLS) -o $@ $<
