# namskewring
CORNER ?= tt
CONFIG := signoff/namskewring.toml
BUILD := build

# Unit tests that run ahead of the sign-off; each mk/ file adds its own
UNIT_TESTS := meas-test

.PHONY: all setup meas meas-test run test signoff pending bench clean

all: meas

# Build tools and a check of the machine's own
setup:
	bash scripts/setup.sh

# Measurement tool and its tests
meas: setup
	cmake -S meas -B $(BUILD)/meas -DCMAKE_BUILD_TYPE=Release
	cmake --build $(BUILD)/meas -j 2

meas-test: meas
	ctest --test-dir $(BUILD)/meas --output-on-failure

# Main job: the whole transistor loop at one corner
run: setup loop

# Any bench of the configuration: make bench B=ring_start CORNER=ss
bench: meas
	signoff sim $(CONFIG) $(B) --corner $(CORNER)

include $(sort $(wildcard mk/*.mk))

# Tests: unit tests, then the whole sign-off
test: $(UNIT_TESTS)
	$(MAKE) signoff

signoff: meas
	bash scripts/signoff-run.sh $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
