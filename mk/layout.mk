.PHONY: layout layout-png

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYERS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp
DRAWN := startup
DRAWN += ptat_core
DRAWN += ntat_core
DRAWN += sum_trim

layout: $(DRAWN:%=build/layout/%.gds)

# magic reads its script from stdin once the script ends or stops on an error,
# so stdin is closed, and only a finished script leaves a gds behind
build/layout/magic/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/layout/$*.magic.log 2>&1
	@test -s $@ || { tail -n 20 build/layout/$*.magic.log; echo "magic wrote no $@, see build/layout/$*.magic.log"; exit 1; }

build/layout/%.gds: build/layout/magic/%.gds scripts/gds_post.py
	klayout -zz -rd source=$< -rd target=$@ -r scripts/gds_post.py

.PRECIOUS: build/layout/magic/%.gds

build/layout/magic/sum_trim.gds: trim/ladder_taps.tcl

layout-png: $(DRAWN:%=doc/layout_%.png)

doc/layout_%.png: build/layout/%.gds scripts/layout_png.py
	klayout -zz -rd gds=$< -rd png=$@ -rd lyp=$(LAYERS) -r scripts/layout_png.py

# matched devices read back from the GDS: centroids, second moments, extensions, metal over the resistors
MATCHED := ptat_core ntat_core sum_trim
.PHONY: matching
matching: $(MATCHED:%=build/layout/%.matching.txt)

build/layout/%.matching.txt: build/layout/%.gds scripts/gds_matching.py
	klayout -zz -rd gds=$< -rd block=$* -r scripts/gds_matching.py > $@.part
	mv $@.part $@
