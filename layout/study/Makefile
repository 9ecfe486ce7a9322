# Contact allocation study cells, outside CI

PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
BUILD := build
STUDY := layout/study

CELLS := $(basename $(notdir $(wildcard $(STUDY)/*.tcl)))
GDS := $(patsubst %,$(BUILD)/gds/%.gds,$(CELLS))

.PHONY: all
all: $(GDS)

$(CELLS): %: $(BUILD)/gds/%.gds

# Write into build/ beside the CI cells, because signoff reads build/gds/{cell}.gds
$(BUILD)/gds/%.gds: $(STUDY)/%.tcl layout/build.tcl $(wildcard lib/*.tcl)
	@mkdir -p $(BUILD)/log
	@echo "magic $*"
	@CELL=$* OUT=$(abspath $(BUILD)) SCRIPTS=$(abspath $(STUDY)) $(MAGIC) layout/build.tcl > $(BUILD)/log/$*.log 2>&1 </dev/null || { tail -20 $(BUILD)/log/$*.log; exit 1; }
	@test -s $@ || { echo "no GDS for $*"; exit 1; }
	@grep -q "^built $*" $(BUILD)/log/$*.log || { tail -20 $(BUILD)/log/$*.log; exit 1; }
