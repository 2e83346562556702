PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists layout demo magic reach crossings population datasheet plots test pytest signoff clean

all: netlists

netlists: spice/bg_core.spice spice/bg_trim_switches.spice spice/anira_trim.spice benches/loop_top.spice

spice/bg_core.spice: spice/bg_core.py
	$(PYTHON) $<

spice/bg_trim_switches.spice: spice/bg_trim_switches.py
	$(PYTHON) $<

# the trim register's gate netlist; needs yosys and the kit's standard cells
spice/anira_trim.spice: spice/anira_trim.py rtl/anira_trim.sv
	$(PYTHON) $<

benches/loop_top.spice: benches/loop_top.py spice/anira.spice
	$(PYTHON) $<

# bg_core's GDS, and the picture in doc/; needs the klayout module and the IHP kit
layout:
	$(PYTHON_EXE) layout/bg_core.py

demo: netlists
	$(PYTHON) scripts/demo.py

# typical sweep behind anira/magic.py; some minutes on 4 cores
magic: netlists
	$(PYTHON) scripts/magic.py

# trims parts 86 mV either side of the magic voltage at each corner's process
reach: netlists
	$(PYTHON) scripts/reach.py

# the blocks' shortest benches once at the crossings of the specification's ranges, outside CI
crossings: netlists
	$(PYTHON) scripts/crossings.py

# 1,000 model parts a corner through the trim and the temperature sweep, on the extracted core
population: netlists layout
	signoff extract signoff/anira_core.toml bg_core
	$(PYTHON) scripts/population.py

# the datasheet's tables and plots from a sign-off run and the commit it ran; plots need matplotlib
SIGNOFF_RUN ?= build/signoff/anira
CORE_RUN ?= build/signoff/anira_core
RUN_COMMIT ?= HEAD

datasheet:
	$(PYTHON) scripts/datasheet.py $(SIGNOFF_RUN) $(CORE_RUN) --commit $(RUN_COMMIT)

plots: netlists
	$(PYTHON) scripts/plots.py $(SIGNOFF_RUN) --commit $(RUN_COMMIT)

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff: netlists
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do echo "== $$config"; signoff run $$config || exit 1; done

clean:
	rm -rf build
