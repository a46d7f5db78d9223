# Vettra make targets

CORNER ?= tt
N ?= 22
CONFIG := signoff/vettra.toml
CORNERS := tt ss ff
RATIOS := 20 21 22
PYTHON ?= python3

.PHONY: all cosim loop model test unit rtl-test signoff budget prescaler-gds sweeps clean

all: cosim

# co-simulation library with the register block's default presets
cosim: build/cosim/vettra_cosim.so

build/cosim/vettra_cosim.so: $(wildcard rtl/*.sv) scripts/build_cosim.sh
	bash scripts/build_cosim.sh build/cosim

# whole loop on transistors at one corner and ratio
loop:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "make loop: unknown corner '$(CORNER)'; use one of: $(CORNERS)" >&2; exit 2;; esac
	@case " $(RATIOS) " in *" $(N) "*) ;; *) echo "make loop: N = $(N) is outside the ratios $(RATIOS)" >&2; exit 2;; esac
	VETTRA_N=$(N) signoff sim $(CONFIG) loop --corner $(CORNER)

# real-number model at one corner, fitted from that corner's block runs
model:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "make model: unknown corner '$(CORNER)'; use one of: $(CORNERS)" >&2; exit 2;; esac
	signoff sim $(CONFIG) model --corner $(CORNER)

unit:
	$(PYTHON) -m pytest -q tests

rtl-test:
	bash tests/rtl/run.sh

signoff:
	signoff run $(CONFIG)

test: unit rtl-test signoff

budget prescaler-gds sweeps:
	@echo "make $@: not built yet; see signoff/pending" >&2; exit 1

clean:
	rm -rf build
