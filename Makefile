# ---------------------------------------------------------------------------
# Makefile  builds netlists and logic, runs tests and sign-off
# ---------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
PYTHON   ?= python3
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc

LEAVES   := beryl_well_servo beryl_cascode_bias beryl_replica \
            beryl_integrator beryl_strongarm beryl_cell8t beryl_rwl_driver \
            beryl_vref_divider beryl_mirror_core
SCHEMS   := $(LEAVES:%=cells/xschem/%.sch)
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

# ---------------------------------------------------------------------------
# Build
# ---------------------------------------------------------------------------

.PHONY: all schematics netlists layout extract images datasheet logic test signoff check main clean
all: netlists layout extract logic

schematics: $(SCHEMS)
netlists: $(NETLISTS)

# The core's sheet is a drawn frame with the half-unit symbol placed sixteen
# times by a script.
cells/xschem/beryl_mirror_core.sch: cells/xschem/beryl_mirror_core_frame.sch tools/core_sheet.py
	$(PYTHON) tools/core_sheet.py $< $@

# xschem wants a writable home folder, even in batch mode. The project's
# own symbols are found in cells/xschem.
build/netlist/%.spice: cells/xschem/%.sch
	@mkdir -p $(@D) $${HOME:-/tmp}/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells/xschem' -o $(@D) $<
	@test -s $@

build/netlist/beryl_mirror_core.spice: cells/xschem/beryl_mirror_half.sch cells/xschem/beryl_mirror_half.sym

# Drawn blocks: each has a Magic script that writes its GDS. The script runs
# in a folder of its own, so the generated device cells of two blocks never
# meet.
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
DRAWN   := beryl_mirror_core beryl_integrator beryl_strongarm beryl_cell8t

layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	rm -rf $(@D)/$* $@
	@mkdir -p $(@D)/$*
	cd $(@D)/$* && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< > magic.log 2>&1 < /dev/null
	mv $(@D)/$*/$*.gds $@
	@test -s $@

# Extractions of the drawn blocks with many fingers, merged to the
# schematic's devices, so that the benches simulate about 40 devices and not
# 1 200 for the core, and 20 transistors and not 215 for the integrator. The
# cell's extraction has the schematic's devices and is used as signoff makes
# it.
MERGED  := beryl_mirror_core beryl_integrator

extract: $(MERGED:%=build/extracted/%.merged.spice)

build/extracted/%.merged.spice: build/layout/%.gds build/netlist/%.spice tools/merge_fingers.py
	signoff extract signoff/$*.toml $*
	$(PYTHON) tools/merge_fingers.py build/extracted/$*.spice $@

# The committed pictures: each drawn block from its GDS, the top cell's
# symbol, and the datasheet's plots from the run folders of a whole sign-off
# run (make check) in build/signoff.
images: layout
	for block in $(DRAWN); do \
	  $${PYTHON_EXE:-python3} tools/layout_png.py build/layout/$$block.gds doc/img/$$block.png || exit 1; \
	done
	$(PYTHON) tools/symbol_png.py cells/xschem/beryl_mac.sym doc/img/beryl_mac_symbol.png
	$(PYTHON) tools/datasheet_plots.py build/signoff/beryl/spec doc/img

# The datasheet's tables, from the reports of the same run. RUN names it.
RUN ?= the sign-off run in build/signoff
datasheet:
	$(PYTHON) tools/datasheet_tables.py build/signoff doc/datasheet_tables.rst --run "$(RUN)"

-include rtl/logic.mk

clean:
	rm -rf build

# ---------------------------------------------------------------------------
# Test and sign-off
# ---------------------------------------------------------------------------

test: all logic-test
	$(PYTHON) -m pytest -q tests

# The drawn blocks' sign-offs run beside the column's and print their logs
# when it ends. Each block's verdict still gates the target. The column's
# run takes half again as many jobs as there are cores, because signoff
# starts benches in the order of their rows: codes and power, whose rows
# come last, then start beside the ten conversions and not after them.
JOBS := $(shell echo $$(( $$(nproc) * 3 / 2 )))

signoff: all
	@mkdir -p build/blocks
	@pids=""; \
	for block in $(DRAWN); do \
	  signoff run signoff/$$block.toml > build/blocks/$$block.log 2>&1 & pids="$$pids $$!"; \
	done; \
	signoff run -j $(JOBS) signoff/beryl.toml; column=$$?; \
	failed=0; for pid in $$pids; do wait $$pid || failed=1; done; \
	for block in $(DRAWN); do echo "signoff run signoff/$$block.toml"; cat build/blocks/$$block.log; done; \
	test $$column -eq 0 && test $$failed -eq 0

# Main job: the convert bench at tt, 16 uA range. Its second conversion
# holds the deck's measured cells, and the last line sums it up. The stage
# lines of the bench's log are shown as they come. The summary fails when the
# conversion printed no COUNT, so signoff sim's own status is left to it.
MAIN_LOG := build/main/spec/convert/tt_range64_0.0/command.log

main: all
	rm -rf build/main
	@echo "main: convert at tt, 16 uA range, log in $(MAIN_LOG)"
	-signoff sim signoff/beryl.toml convert --corner tt --at range64=0 --out build/main -j 1 & sim=$$!; \
	  until [ -f $(MAIN_LOG) ] || ! kill -0 $$sim 2>/dev/null; do sleep 1; done; \
	  tail --pid=$$sim -n +1 -F $(MAIN_LOG) 2>/dev/null | grep --line-buffered '^convert:'; \
	  wait $$sim
	$(PYTHON) -m beryl.summary $(MAIN_LOG) --corner tt --range64 0

# ---------------------------------------------------------------------------
# Design checks of single blocks, outside CI
# ---------------------------------------------------------------------------
# seq-check       beryl_seq through d_cosim and kit buffers: 138 clocks from
#                 START to DONE and a count of 100 from a scripted DEC
# backend-check   the back end alone converts a 15 uA bench current: count,
#                 packet charge, C_INT at the release and the V_INT peak
# dump-loop       phase margin of the dump loop at 4 and 20 uA
# replica-check   unit and standing current against the IREF pin current,
#                 pin voltage, V_F, NBIAS and the IREF compliance sweep

CHECKS := seq-check backend-check dump-loop replica-check
.PHONY: $(CHECKS) model-records

$(CHECKS): all
	signoff sim benches/checks.toml $(subst -,_,$@) --corner tt --out build/checks/$@ -j 1

# ---------------------------------------------------------------------------
# Long model records, outside CI
# ---------------------------------------------------------------------------
# At each corner the block decks give the model's parameters, and the model
# runs its code sweep in both ranges and 10 000 random conversions a range.
# The results go into doc/model_records_tables.rst and two plots in doc/img.

RECORD_CORNERS := tt ss_cold ff_hot sf_cold fs_hot

model-records: all
	rm -rf build/records
	for corner in $(RECORD_CORNERS); do \
	  signoff sim benches/checks.toml model_records --corner $$corner --at range64=0 \
	    --out build/records/$$corner -j 1 || exit 1; \
	done
	$(PYTHON) tools/model_records.py build/records doc/model_records_tables.rst doc/img \
	  --run "make model-records on commit $$(git rev-parse --short HEAD)"

# The test command of CI: build, unit tests, open items, then the whole
# sign-off of the column and of the drawn mirror core.
check: test
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	$(MAKE) --no-print-directory signoff
