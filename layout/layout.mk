# badge_core's layout (included from the top Makefile).
#   make layout      build/layout/badge_core.gds, drawn by layout/badge_core.py
#   make layout-png  doc/badge_core.png, the drawn core at 100 dpi
.PHONY: layout layout-png

layout: build/layout/badge_core.gds

build/layout/badge_core.gds: layout/badge_core.py
	$(PYTHON) layout/badge_core.py build/layout

layout-png: doc/badge_core.png

doc/badge_core.png: build/layout/badge_core.gds layout/plot.py
	$(PYTHON) layout/plot.py build/layout/badge_core.gds doc/badge_core.png
