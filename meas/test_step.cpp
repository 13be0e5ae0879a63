// Step comparison tests
#include <cmath>
#include <sstream>

#include "step.hpp"
#include "test.hpp"

namespace {

using test::check;
using test::check_near;

constexpr double ps = 1e-12;

meas::StepResponse edges(const std::string& text) {
  std::istringstream input(text);
  return meas::parse_edge_table(input, "edges");
}

meas::StepResponse model(const std::string& text) {
  std::istringstream input(text);
  return meas::parse_model_table(input, "model");
}

const std::string edge_table =
    "cycle,t_ref_ns,error_ps,edge_kind\n"
    "0,2.0,300.0,acquire\n"
    "1,6.0,,acquire\n"
    "2,10.0,6.0,window\n"
    "3,14.0,4.0,window\n"
    "4,18.1,-95.0,step\n"
    "5,22.1,-60.0,step\n"
    "6,26.1,-20.0,step\n";

const test::Register edge_read("step: edge table less its window mean", [] {
  const auto response = edges(edge_table);
  check_near(response.baseline_s, 5 * ps, 1e-9 * ps, "baseline 5 ps");
  check(response.baseline_edges == 2, "2 window edges");
  check(response.response_s.size() == 3, "3 step edges");
  check_near(response.response_s[0], -100 * ps, 1e-9 * ps, "edge 0");
  check_near(response.response_s[2], -25 * ps, 1e-9 * ps, "edge 2");
});

const test::Register model_read("step: model table less its cycles before the step", [] {
  const auto with_before = model("# nskmodel step\ncycle,error_ps\n-2,1.0\n-1,3.0\n0,-98.0\n1,-50.5\n");
  check_near(with_before.baseline_s, 2 * ps, 1e-9 * ps, "baseline 2 ps");
  check(with_before.response_s.size() == 2, "2 edges from cycle 0");
  check_near(with_before.response_s[1], -52.5 * ps, 1e-9 * ps, "edge 1");
  const auto from_zero = model("cycle,error_ps\n0,-100\n1,-50\n");
  check_near(from_zero.baseline_s, 0, 0, "no cycle before: baseline 0");
  check_near(from_zero.response_s[0], -100 * ps, 1e-9 * ps, "edge 0");
});

// A known largest difference, early or late, above or below
void check_worst(double early_ps, double late_ps, double expected_pct, std::size_t expected_edge) {
  std::vector<double> a, b;
  for (int n = 0; n < 12; ++n) {
    const double response = -100 * ps * std::exp(-n / 4.0);
    a.push_back(response);
    b.push_back(response + (n == 2 ? early_ps : n == 9 ? late_ps : 1.0) * ps);
  }
  for (const auto& [first, second] : {std::make_pair(a, b), std::make_pair(b, a)}) {
    const auto comparison = meas::compare_steps(first, second, 8);
    check_near(comparison.worst_s / (100 * ps) * 100, expected_pct, 1e-9, "largest difference");
    check(comparison.worst_edge == expected_edge, "edge of the largest difference");
    check(comparison.edges == 12, "12 edges compared");
  }
}

const test::Register worst_early("step: largest difference early, either order", [] {
  check_worst(15, -8, 15, 2);
  check_worst(-15, 8, 15, 2);
});

const test::Register worst_late("step: largest difference late, either order", [] {
  check_worst(8, -15, 15, 9);
  check_worst(-8, 15, 15, 9);
});

const test::Register opposite_sign("step: a response of the wrong sign reads 200 %", [] {
  std::vector<double> a, b;
  for (int n = 0; n < 10; ++n) {
    a.push_back(-100 * ps * std::exp(-n / 4.0));
    b.push_back(-a.back());
  }
  check_near(meas::compare_steps(a, b, 8).worst_s / (100 * ps) * 100, 200, 1e-9, "200 %");
});

const test::Register short_overlap("step: too few edges in common fail", [] {
  const std::vector<double> a(12, 0.0), b(7, 0.0);
  test::check_throws([&] { meas::compare_steps(a, b, 8); }, "7 of 8 edges");
  test::check_throws([&] { meas::compare_steps(b, a, 8); }, "7 of 8 edges, other order");
  check(meas::compare_steps(a, b, 7).edges == 7, "7 of 7 edges");
  test::check_throws([&] { meas::compare_steps({}, {}, 0); }, "no edge");
});

const test::Register garbled_edges("step: garbled edge tables fail", [] {
  test::check_throws([] { edges(""); }, "empty");
  test::check_throws([] { edges("cycle,t_ref_ns,error_ps\n0,2.0,3.0\n"); }, "wrong header");
  test::check_throws([] { edges("cycle,t_ref_ns,error_ps,edge_kind\n0,2.0,3.0,window\n"); },
                     "no step edge");
  test::check_throws([] { edges("cycle,t_ref_ns,error_ps,edge_kind\n0,2.0,3.0,step\n"); },
                     "no window edge");
  test::check_throws(
      [] { edges("cycle,t_ref_ns,error_ps,edge_kind\n0,2.0,3.0,window\n1,6.0,,step\n"); },
      "unpaired step edge");
  test::check_throws(
      [] { edges("cycle,t_ref_ns,error_ps,edge_kind\n0,2.0,3.0,window\n1,6.0,4x,step\n"); },
      "garbled error");
  test::check_throws(
      [] { edges("cycle,t_ref_ns,error_ps,edge_kind\n0,2.0,3.0,window\n1,6.0,4.0,lock\n"); },
      "unknown kind");
  test::check_throws(
      [] { edges("cycle,t_ref_ns,error_ps,edge_kind\n0,2.0,3.0,window\n1,6.0,4.0\n"); },
      "short row");
  test::check_throws(
      [] { edges("cycle,t_ref_ns,error_ps,edge_kind\n0,2.0,3.0,step\n1,6.0,4.0,window\n"); },
      "window after the step");
});

const test::Register garbled_model("step: garbled model tables fail", [] {
  test::check_throws([] { model(""); }, "empty");
  test::check_throws([] { model("cycle,error\n0,1\n"); }, "wrong header");
  test::check_throws([] { model("cycle,error_ps\n-1,1\n"); }, "nothing from cycle 0");
  test::check_throws([] { model("cycle,error_ps\n0,1\n2,1\n"); }, "missing cycle 1");
  test::check_throws([] { model("cycle,error_ps\n0,1\n1,nan\n"); }, "not a number");
  test::check_throws([] { model("cycle,error_ps\n0.5,1\n"); }, "fractional cycle");
  test::check_throws([] { model("cycle,error_ps\n0,1\n-1,1\n"); }, "cycle before after 0");
  test::check_throws([] { meas::read_model_table("/nonexistent/model.csv"); }, "missing file");
});

}  // namespace
