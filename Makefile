# namskewring
CORNER ?= tt
CONFIG := signoff/namskewring.toml
BUILD := build

.PHONY: all setup meas meas-test run test signoff pending loop preset bench clean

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

loop: meas
	signoff sim $(CONFIG) loop --corner $(CORNER)

preset:
	signoff sim $(CONFIG) preset --corner $(CORNER)

# Any bench of the configuration: make bench B=ring_start CORNER=ss
bench: meas
	signoff sim $(CONFIG) $(B) --corner $(CORNER)

# Tests: measurement unit tests, then the whole sign-off
test: meas-test signoff

signoff: meas
	bash scripts/signoff-run.sh $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
