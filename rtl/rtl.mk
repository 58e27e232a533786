# ==============================================================================
# rtl.mk : lint, synthesis and reset test of arox_byte
# ==============================================================================

RTL_SOURCES := rtl/arox_pkg.sv rtl/arox_fifo.sv rtl/arox_byte.sv
RTL_BUILD   := build/rtl
RTL_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

.PHONY: rtl rtl-lint rtl-synth reset-test

rtl: rtl-lint rtl-synth

rtl-lint:
	verilator --lint-only -Wall --top-module arox_byte $(RTL_SOURCES)

# ------------------------------------------------------------------------------
# Synthesis to sky130_fd_sc_hd
# ------------------------------------------------------------------------------

RTL_YOSYS := \
    read_liberty -lib $(RTL_LIBERTY); \
    read_slang $(RTL_SOURCES) --top arox_byte; \
    synth -top arox_byte -flatten; \
    select -assert-none t:$$dlatch t:$$adlatch t:$$_DLATCH_* t:$$_DLATCHSR_*; \
    dfflibmap -liberty $(RTL_LIBERTY); \
    abc -liberty $(RTL_LIBERTY) -dont_use sky130_fd_sc_hd__lpflow_*; \
    opt_clean -purge; \
    check -assert; \
    tee -q -o $(RTL_BUILD)/stat.txt stat -liberty $(RTL_LIBERTY); \
    write_verilog -noattr $(RTL_BUILD)/arox_byte.v

# abc hangs where TERM is unset and TMPDIR is long
rtl-synth: $(RTL_SOURCES) rtl/synth_check.sh
	@mkdir -p $(RTL_BUILD)
	@test -f $(RTL_LIBERTY) || { echo "no Liberty file $(RTL_LIBERTY)" >&2; exit 1; }
	rm -f $(RTL_BUILD)/stat.txt $(RTL_BUILD)/arox_byte.v
	TMPDIR=/tmp TERM=$${TERM:-dumb} yosys -q -l $(RTL_BUILD)/synth.log -p '$(RTL_YOSYS)'
	sh rtl/synth_check.sh $(RTL_BUILD)/stat.txt $(RTL_BUILD)/arox_byte.v

# ------------------------------------------------------------------------------
# Reset test in Icarus
# ------------------------------------------------------------------------------

reset-test: $(RTL_SOURCES) tb/reset_tb.sv
	@mkdir -p $(RTL_BUILD)
	iverilog -g2012 -o $(RTL_BUILD)/reset_tb.vvp $(RTL_SOURCES) tb/reset_tb.sv
	vvp -n $(RTL_BUILD)/reset_tb.vvp | tee $(RTL_BUILD)/reset_tb.log
	@grep -Eq '^unknown_outputs = 0$$' $(RTL_BUILD)/reset_tb.log || \
	    { echo "reset test: no 'unknown_outputs = 0' line" >&2; exit 1; }
