// Waveform reader tests
#include <sstream>

#include "test.hpp"
#include "waveform.hpp"

namespace {

using test::check;
using test::check_near;
using test::check_throws;

meas::Waveform parse(const std::string& text) {
  std::istringstream input(text);
  return meas::parse_wrdata(input, "text");
}

const test::Register read_columns("waveform: reads named columns", [] {
  const auto wave = parse(
      " time v(ref) vdd#branch\n"
      " 0.000000e+00 1.0e-01 -2.0e-03\n"
      "\n"
      " 1.000000e-12 3.5e-01 -3.0e-03 \n"
      " 2.000000e-12 7.0e-01 -4.0e-03\n");
  check(wave.rows() == 3, "three rows");
  check_near(wave.time_s()[1], 1e-12, 1e-24, "time of row 2");
  check_near(wave.column("v(ref)")[2], 0.7, 1e-15, "v(ref) of row 3");
  check_near(wave.column("V(REF)")[0], 0.1, 1e-15, "case-blind lookup");
  check_near(wave.column("i(vdd)")[1], -3e-3, 1e-18, "i(vdd) found as vdd#branch");
});

const test::Register current_alias("waveform: branch name finds i(name)", [] {
  const auto wave = parse("time i(vdd)\n0 -1e-3\n1e-12 -2e-3\n");
  check_near(wave.column("vdd#branch")[1], -2e-3, 1e-18, "vdd#branch found as i(vdd)");
});

const test::Register missing_file("waveform: missing file fails", [] {
  check_throws([] { meas::read_wrdata("/nonexistent/nskmeas/wave.txt"); }, "missing file");
});

const test::Register garbled_row("waveform: garbled field fails", [] {
  check_throws([] { parse("time v(a)\n0 0.1\n1e-12 0.x2\n2e-12 0.3\n"); }, "garbled number");
  check_throws([] { parse("time v(a)\n0 0.1\n1e-12 nan\n"); }, "nan field");
  check_throws([] { parse("time v(a)\n0 0.1\n1e-12\n"); }, "short row");
  check_throws([] { parse("time v(a)\n0 0.1\n1e-12 0.2 0.3\n"); }, "long row");
});

const test::Register missing_column("waveform: missing column fails", [] {
  const auto wave = parse("time v(a)\n0 0.1\n1e-12 0.2\n");
  check_throws([&] { wave.column("v(b)"); }, "missing column");
});

const test::Register few_rows("waveform: fewer than 2 rows fails", [] {
  check_throws([] { parse("time v(a)\n0 0.1\n"); }, "one row");
  check_throws([] { parse("time v(a)\n"); }, "no rows");
  check_throws([] { parse(""); }, "empty file");
});

const test::Register time_order("waveform: non-increasing time fails", [] {
  check_throws([] { parse("time v(a)\n0 0.1\n1e-12 0.2\n1e-12 0.3\n"); }, "repeated time");
  check_throws([] { parse("time v(a)\n0 0.1\n2e-12 0.2\n1e-12 0.3\n"); }, "decreasing time");
});

const test::Register header("waveform: header is required", [] {
  check_throws([] { parse("0 0.1\n1e-12 0.2\n"); }, "no header");
  check_throws([] { parse("v(a) time\n0 0.1\n1e-12 0.2\n"); }, "time not first");
});

}  // namespace
