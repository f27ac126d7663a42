PYTHON ?= python3.11
VENV := .venv
BIN := $(VENV)/bin
HDL21_VENV := .venv-hdl21
export PDK_ROOT ?= /opt/pdk
export OMP_NUM_THREADS := 1
export OPENBLAS_NUM_THREADS := 1

CORNERS := tt ff ss
TABLES := $(foreach corner,$(CORNERS),build/gmid/$(corner).npz)

.PHONY: install build tables test signoff run cells clean reference

install: $(VENV)/installed $(HDL21_VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install -q -e '.[test]'
	touch $@

# the Hdl21 generators run in a venv of their own, started by herds size vm
$(HDL21_VENV)/installed: requirements-hdl21.txt
	$(PYTHON) -m venv $(HDL21_VENV)
	$(HDL21_VENV)/bin/pip install -q -r requirements-hdl21.txt
	touch $@

# the layout scripts, the floor plan, the layout check, the bus resistances, the views and the datasheet do not move a size
VM_SOURCES := $(filter-out herds/vm/layout_%.py herds/vm/floorplan.py herds/vm/buses.py herds/vm/lef%.py herds/vm/model.py herds/vm/datasheet.py,$(wildcard herds/*.py herds/vm/*.py herds/netlist/*.py)) specs/vm.toml benches/driver.sp

build: install tables build/vm/sizing.json build/vm/layout.json build/benches/weights.sp build/flash/sizing.json \
	build/views/vm.sym build/views/vm.lef build/views/vm.va build/views/vm.osdi

# herds size vm writes sizing.json last, so the file stands for the whole set
build/vm/sizing.json: $(VM_SOURCES) build/gmid/accuracy_ron.json | install
	$(BIN)/herds size vm --lo 2.4e9 --slices 31 --spec specs/vm.toml

# herds layout vm writes layout.json after every cell's GDS, so the file stands for the whole set
build/vm/layout.json: build/vm/sizing.json $(wildcard herds/vm/layout_*.py) herds/vm/floorplan.py herds/vm/buses.py signoff/vm.limits.toml | install
	$(BIN)/herds layout vm

build/flash/sizing.json: specs/flash.toml $(wildcard herds/flash/*.py) herds/spec.py build/gmid/accuracy_ron.json build/gmid/pelgrom.json | install
	$(BIN)/herds size flash

build/benches/weights.sp: build/vm/sizing.json herds/vm/weights.py herds/vm/twotone.py | install
	$(BIN)/herds benches

# the symbol's pins follow the README's port table and the order of the fresh netlist
build/views/vm.sym: README.md build/vm/sizing.json herds/vm/symbol.py | install
	$(BIN)/herds symbol vm --netlist build/vm/vm.spice

build/views/vm.lef: README.md build/vm/layout.json herds/vm/lef.py herds/vm/lef_read.py herds/vm/layout_common.py | install
	$(BIN)/herds lef vm --netlist build/vm/vm.spice

# the model's figures come from the characterisation of the extracted VM that make reference commits
build/views/vm.va: doc/reference/vm_model.json build/vm/sizing.json herds/vm/model.py | install
	$(BIN)/herds model vm --netlist build/vm/vm.spice

build/views/vm.osdi: views/vm.va
	openvaf views/vm.va -o $@

build/extracted/vm.spice: build/vm/layout.json cells/vm.spice signoff/vm.toml
	signoff extract signoff/vm.toml vm

tables: build/gmid/accuracy_ron.json build/gmid/pelgrom.json

build/gmid/accuracy_ron.json: herds/gmid.py herds/spice.py signoff/vm.limits.toml | install
	$(BIN)/herds gmid build --corners $(CORNERS)

build/gmid/pelgrom.json: herds/pelgrom.py herds/spice.py | install
	$(BIN)/herds gmid pelgrom

test: build
	$(BIN)/pytest -q

signoff: build
	$(BIN)/herds signoff vm
	$(BIN)/herds signoff flash

run: install build signoff

# after a change of specs/vm.toml or the generators, renew the committed netlists
cells: build
	cp build/vm/vm_slice.spice cells/vm_slice.spice
	cp build/vm/vm.spice cells/vm.spice
	cp build/views/vm.sym views/vm.sym
	cp build/views/vm.lef views/vm.lef
	cp build/views/vm.va views/vm.va
	cp build/vm/vm_layout.spice cells/vm_layout.spice
	cp build/benches/weights.sp build/benches/mismatch.sp build/benches/noise.sp build/benches/twotone.sp benches/
	cp build/flash/flash.spice cells/flash.spice
	cp build/flash/offset.sp build/flash/transfer.sp benches/

clean:
	rm -rf build

# reference runs outside CI, recorded in the reference manual
reference: build build/extracted/vm.spice
	$(BIN)/herds reference weights
	$(BIN)/herds reference model
	$(BIN)/herds reference driver
	signoff extract signoff/vm.toml vm -D parasitics=rc --to build/extracted/rc
	$(BIN)/herds reference rc-weights
	$(BIN)/herds reference flash
	$(BIN)/herds reference iip3
	cp build/reference/weights_transient.json build/reference/iip3_in_band.json build/reference/driver_extracted.json \
		build/reference/weights_rc.json build/reference/flash.json build/reference/vm_model.json doc/reference/
