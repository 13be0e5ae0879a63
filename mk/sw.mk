# C bring-up code and its unit tests
.PHONY: sw sw-test

UNIT_TESTS += sw-test

sw:
	cmake -S sw -B $(BUILD)/sw -DCMAKE_BUILD_TYPE=Release
	cmake --build $(BUILD)/sw -j 2

sw-test: sw
	ctest --test-dir $(BUILD)/sw --output-on-failure
