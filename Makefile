PYTHON ?= python3
KLAYOUT ?= klayout
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export PDK ?= ihp-sg13g2
CONFIGS := signoff/primitives.toml signoff/amplifier_layout.toml signoff/receive_path.toml

.PHONY: all deps build primitives amp amp-netlist checks primitive-checks signoff test lock clean

all: deps build test checks signoff

# Install the Python packages only where one is missing
deps:
	@$(PYTHON) -c "import klayout.db, klayout.pex, numpy, pytest, scipy, skfem, skrf" 2>/dev/null || $(PYTHON) -m pip install --quiet -r requirements.txt

# The kit's PCell library writes preprocessed modules under TMPDIR by fixed names, so two builds at
# once (signoff plants its faults in parallel) remove each other's files. Give each build its own.
# BUILT=1 takes the build as done, for CI, which builds beside the unit tests and then runs checks and signoff.
build: $(if $(BUILT),,primitives amp)

primitives: deps
	@scratch=$$(mktemp -d); TMPDIR=$$scratch $(KLAYOUT) -zz -r acaprim/build.py; status=$$?; rm -rf $$scratch; exit $$status

# The amplifier's netlist from the sizing, and its layout from the same sizing and the primitives
amp: amp-netlist
	KLAYOUT=$(KLAYOUT) $(PYTHON) -m acaprim.amp.amp_layout --out build

amp-netlist: deps
	$(PYTHON) -m acaprim.amp.cell --write build/spice/wideband_amp.spice

# Own layout checks on every built cell: LU.b, wide-metal spacing, guard rings and shields
checks: build
	$(PYTHON) -m acaprim.checks --lists build/checks build/gds/*.gds

# The same on the primitives alone, for the primitive library's planted faults
primitive-checks: primitives
	$(PYTHON) -m acaprim.checks --lists build/checks $$($(PYTHON) -c "from acaprim import sizes; print(' '.join(f'build/gds/{name}.gds' for name in sizes.cells()))")

# Run every configuration, print the open rows, and fail if any run failed
signoff: build
	@status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "--- signoff/pending"; cat signoff/pending; \
	exit $$status

test: deps
	$(PYTHON) -m pytest -q -rx tests

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
