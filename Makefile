# HAWCEN build and checks
PYTHON ?= python3
LAYOUT_PYTHON ?= $(PYTHON_EXE)
BUILD := build

.PHONY: setup all logic layout centering centering-install tone test offset-record crossings clean

# tools that the machine does not bring: Python packages only (ngspice, Verilator and
# signoff are the chip machine's own)
setup:
	$(PYTHON) -m pip install --quiet numpy scipy matplotlib pytest
	@for tool in ngspice verilator signoff make magic; do \
		command -v $$tool > /dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@test -n "$(LAYOUT_PYTHON)" && $(LAYOUT_PYTHON) -c "import klayout.db" \
		|| { echo "missing a Python with the klayout module (PYTHON_EXE)"; exit 1; }

all: logic layout centering

logic: $(BUILD)/logic/hawcen_logic.so

# vlnggen names its library after the first .v source; ours are .sv, so it writes .so and we rename it
$(BUILD)/logic/hawcen_logic.so: logic/hawcen_logic.sv logic/hawcen_logic_cosim.sv
	rm -rf $(BUILD)/logic && mkdir -p $(BUILD)/logic
	cp $^ $(BUILD)/logic/
	cd $(BUILD)/logic && ngspice -b vlnggen -- --top-module hawcen_logic_cosim -Wall \
		hawcen_logic_cosim.sv hawcen_logic.sv > vlnggen.log 2>&1
	cd $(BUILD)/logic && test -f .so && mv .so hawcen_logic.so

# drawn core: the first integrator, its cells from Magic, and its picture
layout: $(BUILD)/gds/integrator1.gds doc/plots/integrator1_layout.png

$(BUILD)/gds/integrator1.gds: layout/integrator1.py netlist/integrator1.spice netlist/dac_cell.spice \
		netlist/reference_resistor.spice netlist/resonator_resistor.spice netlist/centering.spice
	$(LAYOUT_PYTHON) layout/integrator1.py --out $@

doc/plots/integrator1_layout.png: $(BUILD)/gds/integrator1.gds layout/plot_integrator1.py
	$(LAYOUT_PYTHON) layout/plot_integrator1.py $< $@

centering: $(BUILD)/centering/centering.spice

$(BUILD)/centering/centering.spice: model/*.py netlist/integrator1.spice netlist/integrator2.spice \
		netlist/dac_cell.spice netlist/bias.spice netlist/reference_resistor.spice netlist/resonator_resistor.spice \
		netlist/hawcen.spice signoff/hawcen.limits.toml
	OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1 $(PYTHON) -m model.centering --out $(BUILD)/centering

# after an intended change, the generated files are committed with their generator
centering-install: centering
	cp $(BUILD)/centering/centering.spice $(BUILD)/centering/trim_table.csv netlist/

test:
	$(PYTHON) -m pytest -q tests

# the main job: centering, a tone run at the typical corner and its plot
tone: all
	signoff sim signoff/hawcen.toml tone --corner tt
	$(PYTHON) -m benches.plot_tone $(BUILD)/signoff/hawcen.sim.tone/spec/tone/tt doc/plots/tone_tt.png

# longer model record, kept in doc/records (design review R8)
offset-record: all
	$(PYTHON) -m model.offset_record

# block benches at the crossed corners, kept in doc/records
crossings: all
	OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1 $(PYTHON) -m benches.crossings

clean:
	rm -rf $(BUILD)
