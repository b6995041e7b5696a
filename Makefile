# havring

PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIG := signoff/havring.toml
CORNER ?= tt

.PHONY: setup test pytest signoff layout layout_picture loop whole_loop model logic flow ring bench plots lock clean

# Install the Python packages that the benches and tests import
setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# Draw the layout, run the unit tests, then the whole sign-off
test: setup
	$(MAKE) layout
	$(MAKE) pytest
	$(MAKE) signoff

pytest:
	$(PYTHON) -m pytest -q tests

# The twin ring's own sign-off and its hot fast points run beside the macro's, their logs printed once all have ended
signoff: layout
	@mkdir -p build
	@signoff run signoff/twinring.toml > build/twinring_signoff.log 2>&1 & twin=$$!; \
	  signoff run signoff/ring_hot.toml > build/ring_hot_signoff.log 2>&1 & hot=$$!; \
	  signoff run $(CONFIG); macro=$$?; \
	  wait $$twin; twinring=$$?; \
	  wait $$hot; ring_hot=$$?; \
	  echo; echo "sign-off of signoff/twinring.toml:"; cat build/twinring_signoff.log; \
	  echo; echo "sign-off of signoff/ring_hot.toml:"; cat build/ring_hot_signoff.log; \
	  test $$macro -eq 0 && test $$twinring -eq 0 && test $$ring_hot -eq 0

# Draw the twin ring with the kit's device cells (needs the klayout module of PYTHON_EXE)
layout:
	$(PYTHON_EXE) layout/twinring.py

# Draw the layout picture of the documentation
layout_picture: layout
	$(PYTHON_EXE) scripts/plot_layout.py build/layout/twinring.gds doc/layout.png

# Run the transistor loop at one corner (the main job)
loop: setup layout
	signoff sim $(CONFIG) loop --corner $(CORNER)

# Run the whole transistor loop from the phase step to lock at one corner (37 to 49 minutes of one thread, not in CI)
whole_loop: setup layout
	signoff sim $(CONFIG) whole_loop --corner $(CORNER) -j 1 --out build/whole_loop/$(CORNER)

# Run the block tables and the loop model with the logic at one corner
model: setup layout
	signoff sim $(CONFIG) model --corner $(CORNER)

# Run the logic's own cocotb bench on the committed tables
logic: setup
	signoff sim $(CONFIG) logic --corner tt

# Put the logic through the stock OpenROAD flow and time and power the routed design
flow: setup
	signoff sim $(CONFIG) flow --corner tt

# Run the ring tuning bench at one corner
ring: layout
	signoff sim $(CONFIG) ring --corner $(CORNER)

# Run any block bench at one corner, for example make bench BENCH=cp
bench: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Draw the tuning curves, the lock transient and the phase noise from the last sign-off run
RUNS ?= build/signoff/havring/spec
plots:
	$(PYTHON) scripts/plot_tuning.py $(RUNS)/ring/$(CORNER) doc/tuning_curves.png
	$(PYTHON) scripts/plot_lock.py $(RUNS)/loop/$(CORNER) doc/lock_transient.png
	$(PYTHON) scripts/plot_phase_noise.py $(RUNS)/model doc/phase_noise.png

# Compare the copy of the locked limits with the lock
lock:
	signoff lock

clean:
	rm -rf build
