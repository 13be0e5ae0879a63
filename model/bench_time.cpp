// CPU time of one cold start
#include <cstdio>
#include <cstdlib>
#include <ctime>

#include "pllmodel.hpp"

int main(int argc, char** argv) {
  if (argc < 2) {
    std::fprintf(stderr, "usage: model_bench TABLE_FOLDER [RUN_US]\n");
    return 2;
  }
  try {
    const nsk::Tables tables = nsk::read_tables(argv[1]);
    nsk::ColdOptions options;
    options.run_us = argc > 2 ? std::atof(argv[2]) : 10.0;
    const std::clock_t start = std::clock();
    const nsk::ColdResult result = nsk::cold_start(tables, options);
    const double cpu_s = static_cast<double>(std::clock() - start) / CLOCKS_PER_SEC;
    // The bring-up code runs two reference-monitor windows before the run goes on, so a short run lasts longer
    std::printf("cold_start_run_us = %.1f\n", result.end_us);
    std::printf("cold_start_cpu_s = %.3f\n", cpu_s);
    std::fprintf(stderr, "locked %d, band %u, trim %u\n", result.locked ? 1 : 0, result.band, result.trim);
    return 0;
  } catch (const std::exception& error) {
    std::fprintf(stderr, "model_bench: %s\n", error.what());
    return 1;
  }
}
