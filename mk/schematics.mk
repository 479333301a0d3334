SCHEMATIC_CELLS := warlume_d2v warlume_ea warlume_bias warlume_sink warlume_rsense
SCHEMATIC_CHECK := build/schematics

.PHONY: schematics schematics-check schematics-test

schematics:
	@for cell in $(SCHEMATIC_CELLS); do \
	  python3 -B xschem/gen/$$cell.py xschem || exit 1; \
	done

schematics-check:
	@rm -rf $(SCHEMATIC_CHECK) && mkdir -p $(SCHEMATIC_CHECK)
	@for cell in $(SCHEMATIC_CELLS); do \
	  python3 -B xschem/gen/$$cell.py $(SCHEMATIC_CHECK) || exit 1; \
	done
	@status=0; \
	for cell in $(SCHEMATIC_CELLS); do \
	  for kind in sch sym; do \
	    if ! cmp -s $(SCHEMATIC_CHECK)/$$cell.$$kind xschem/$$cell.$$kind; then \
	      echo "schematics-check: xschem/$$cell.$$kind differs from the output of xschem/gen/$$cell.py" >&2; \
	      status=1; \
	    fi; \
	  done; \
	done; \
	exit $$status

schematics-test:
	python3 -B tests/gen/test_sheet.py
	python3 -B tests/gen/test_cells.py
