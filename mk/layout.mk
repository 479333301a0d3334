LAYOUT_GDS := build/layout/warlume_ea.gds
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

.PHONY: layout layout-image

layout: $(LAYOUT_GDS)

# magic writes its scratch files into the folder it runs in, so it runs inside build/layout
$(LAYOUT_GDS): layout/warlume_ea.tcl
	@mkdir -p $(@D)
	@rm -f $@
	cd $(@D) && LAYOUT_FOLDER=. magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/warlume_ea.tcl < /dev/null > warlume_ea.log 2>&1
	@if grep -q "^Error" $(@D)/warlume_ea.log; then grep "^Error" $(@D)/warlume_ea.log >&2; rm -f $@; exit 1; fi
	@test -s $@
	@grep "^area" $(@D)/warlume_ea.log

# picture for the documents; the caption and the PNG's Software field name the generator
layout-image: $(LAYOUT_GDS)
	$(PYTHON_EXE) layout/render.py $(LAYOUT_GDS) doc/warlume_ea_layout.png
