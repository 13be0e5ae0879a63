// Ring lock point tests
#include <sstream>

#include "lockpoint.hpp"
#include "test.hpp"

namespace {

using test::check;
using test::check_near;
using test::check_throws;

std::vector<meas::RingPoint> parse(const std::string& text) {
  std::istringstream input(text);
  return meas::parse_ring_points(input, "points");
}

const test::Register chord("lock point: chord through two points", [] {
  // 3.8 GHz at 0.30 V and 4.2 GHz at 0.40 V: 4 GHz/V, 4.0 GHz at 0.35 V, in either order
  for (const char* text : {"7 0.30 0.7 3.8\n7 0.40 0.7 4.2\n", "7 0.40 0.7 4.2\n7 0.30 0.7 3.8\n"}) {
    const auto locks = meas::chord_lock_points(parse(text), 4.0);
    check(locks.size() == 1 && locks[0].band == 7, "one band, 7");
    check_near(locks[0].kvco_ghz_per_v, 4.0, 1e-9, "slope");
    check_near(locks[0].lock_vctrl_v, 0.35, 1e-9, "lock voltage");
    check(locks[0].inside, "between the points");
  }
  // 4.3 GHz at 0.30 V, 4.6 at 0.40 V: 3 GHz/V, 4.0 GHz at 0.20 V, below the pair
  const auto below = meas::chord_lock_points(parse("2 0.30 0.7 4.3\n2 0.40 0.7 4.6\n"), 4.0);
  check_near(below[0].lock_vctrl_v, 0.20, 1e-9, "lock below the pair");
  check_near(below[0].kvco_ghz_per_v, 3.0, 1e-9, "slope 3");
  check(!below[0].inside, "outside the pair");
});

const test::Register nearest("lock point: the band nearest the middle, in either order", [] {
  // band 6 locks at 0.20 V, band 7 at 0.32 V (0.03 under the middle), band 8 at 0.40 V (0.05 over)
  const std::string six = "6 0.30 0.7 4.3\n6 0.40 0.7 4.6\n";
  const std::string seven = "7 0.30 0.7 3.96\n7 0.40 0.7 4.16\n";
  const std::string eight = "8 0.30 0.7 3.7\n8 0.40 0.7 4.0\n";
  for (const std::string& text : {six + seven + eight, eight + seven + six, seven + eight + six}) {
    const auto choice = meas::nearest_lock_point(meas::chord_lock_points(parse(text), 4.0), 0.35);
    check(choice.band == 7, "band 7 is nearest, got " + std::to_string(choice.band));
    check_near(choice.lock_vctrl_v, 0.32, 1e-9, "its lock voltage");
  }
  // band 6 at 0.31 V and band 7 at 0.38 V: 7 is nearer 0.35, 6 nearer 0.34, in either order
  const std::string six_near = "6 0.30 0.7 3.98\n6 0.40 0.7 4.18\n";
  const std::string seven_over = "7 0.30 0.7 3.84\n7 0.40 0.7 4.04\n";
  for (const std::string& text : {six_near + seven_over, seven_over + six_near}) {
    const auto locks = meas::chord_lock_points(parse(text), 4.0);
    check(meas::nearest_lock_point(locks, 0.35).band == 7, "0.03 over beats 0.04 under");
    check(meas::nearest_lock_point(locks, 0.34).band == 6, "0.03 under beats 0.04 over");
  }
});

const test::Register no_bracket("lock point: bands that miss the middle fail", [] {
  // both lock under the middle: a band beyond might be nearer
  const auto locks = meas::chord_lock_points(
      parse("6 0.30 0.7 4.3\n6 0.40 0.7 4.6\n7 0.30 0.7 3.96\n7 0.40 0.7 4.16\n"), 4.0);
  check_throws([&] { meas::nearest_lock_point(locks, 0.35); }, "no bracket");
  // both under the middle: measure band 8 next; both over 0.15 V: band 5; bracketed: none
  check(meas::next_band(locks, 0.35) == 8, "all under: the slower neighbour of 7");
  check(meas::next_band(locks, 0.15) == 5, "all over: the faster neighbour of 6");
  check(!meas::next_band(locks, 0.30), "bracketed");
  const auto swapped = meas::chord_lock_points(
      parse("7 0.30 0.7 3.96\n7 0.40 0.7 4.16\n6 0.30 0.7 4.3\n6 0.40 0.7 4.6\n"), 4.0);
  check(meas::next_band(swapped, 0.35) == 8 && meas::next_band(swapped, 0.15) == 5, "either order");
  check_throws([] { meas::next_band({}, 0.35); }, "no band for the next");
  check_throws([] { meas::nearest_lock_point({}, 0.35); }, "no band");
});

const test::Register bad_points("lock point: bad points fail", [] {
  check_throws([] { parse(""); }, "empty");
  check_throws([] { parse("7 0.30 0.7\n"); }, "short line");
  check_throws([] { parse("7 0.30 0.7 3.8 extra\n"); }, "long line");
  check_throws([] { parse("7 0.3x 0.7 3.8\n"); }, "garbled number");
  check_throws([] { parse("7 0.30 0.7 -3.8\n"); }, "negative frequency");
  check_throws([] { meas::chord_lock_points(parse("7 0.30 0.7 3.8\n"), 4.0); }, "one point");
  check_throws([] { meas::chord_lock_points(parse("7 0.3 0.7 3.8\n7 0.4 0.7 4.2\n7 0.5 0.7 4.6\n"), 4.0); },
               "three points");
  check_throws([] { meas::chord_lock_points(parse("7 0.30 0.7 4.2\n7 0.40 0.7 3.8\n"), 4.0); },
               "falling frequency");
  check_throws([] { meas::chord_lock_points(parse("7 0.30 0.7 3.8\n7 0.30 0.7 4.2\n"), 4.0); },
               "one vctrl");
});

}  // namespace
