# Loop model: library, command line, unit tests and a timing benchmark
.PHONY: model model-test model-bench

UNIT_TESTS += model-test

# Table folder for the timing benchmark: make model-bench MODEL_TABLES=DIR
MODEL_TABLES ?= tests/cases/logic_tt

model: setup
	cmake -S model -B $(BUILD)/model -DCMAKE_BUILD_TYPE=Release
	cmake --build $(BUILD)/model -j 2

model-test: model
	ctest --test-dir $(BUILD)/model --verbose

# CPU time of one 10 us cold start (a benchmark, not a test)
model-bench: model
	@test -f $(MODEL_TABLES)/osc.csv || { echo "model-bench: no tables in $(MODEL_TABLES)" >&2; exit 1; }
	$(BUILD)/model/model_bench $(MODEL_TABLES) 10

# The model tests' synthetic noise tables, committed with this generator
.PHONY: model-noise-tables
model-noise-tables:
	bash model/tests/make_noise_tables.sh model/tests/noise_synthetic
