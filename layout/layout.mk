# Drawn blocks: Magic layouts from layout/BLOCK.tcl, and the project's own
# latch-up and wide-metal measurement. Included by the top Makefile, or run
# alone with make -f layout/layout.mk.
#   make layout          build/layout/BLOCK.mag for every drawn block
#   make layout-rules    GDS of each block into RULES_DIR, then layout/rules.py on it

MAGICRC    ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
RULES_DIR  ?= build/layout/rules

DRAWN_BLOCKS += vco_core
DRAWN_BLOCKS += vco_tank
DRAWN_BLOCKS += vco_idac

.PHONY: layout layout-rules $(DRAWN_BLOCKS:%=layout-rules-%)

layout: $(DRAWN_BLOCKS:%=build/layout/%.mag)

# Magic exits 0 after a Tcl error in a script, so the cell file is removed
# first and its last line tested.
build/layout/%.mag: layout/%.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1
	@tail -n 1 $@ 2>/dev/null | grep -q '<< end >>' || { echo "Magic wrote no $@: see build/layout/$*.log"; exit 1; }

layout-rules: $(DRAWN_BLOCKS:%=layout-rules-%)

# RULES_NETLIST, when given, is the block's extracted netlist; the script then
# measures the cell that it describes.
$(DRAWN_BLOCKS:%=layout-rules-%): layout-rules-%: build/layout/%.mag
	@mkdir -p $(RULES_DIR)
	@printf 'drc off\nlocking disable\naddpath %s\nload %s\nselect top cell\nexpand\ngds write %s\nquit -noprompt\n' \
	    $(abspath build/layout) $* $(abspath $(RULES_DIR))/$*.gds > $(RULES_DIR)/$*.gds.tcl
	@rm -f $(RULES_DIR)/$*.gds
	@magic -dnull -noconsole -rcfile $(MAGICRC) $(RULES_DIR)/$*.gds.tcl < /dev/null > $(RULES_DIR)/$*.gds.log 2>&1
	@test -s $(RULES_DIR)/$*.gds || { echo "Magic wrote no GDS of $*: see $(RULES_DIR)/$*.gds.log"; exit 1; }
	$(PYTHON_EXE) layout/rules.py $(RULES_DIR)/$*.gds $(if $(RULES_NETLIST),--netlist $(RULES_NETLIST),--top $*)
