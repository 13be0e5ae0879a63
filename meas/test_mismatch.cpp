// Mismatch draw tests
#include <cmath>
#include <sstream>
#include <string>
#include <vector>

#include "mismatch.hpp"
#include "test.hpp"

namespace {

using test::check;
using test::check_near;
using test::check_throws;

const char* netlist =
    "* two levels of subcircuits\n"
    ".subckt inv a y vdd vss\n"
    "Nn y a vss vss nmos_rvt l=20n nfin=4 $ a comment nfin=9\n"
    "Np y a vdd vdd pmos_rvt l=20n nfin=1\n"
    "Cw y vss 1f\n"
    ".ends inv\n"
    ".subckt pair a y vdd vss\n"
    "Xfirst a m vdd vss inv\n"
    "Xsecond m y vdd vss inv\n"
    "Nkeep m vdd vss vss nmos_lvt l=40n nfin=2\n"
    ".ends pair\n";

std::vector<meas::Finfet> expand(const std::string& text,
                                 const std::vector<std::pair<std::string, std::string>>& top) {
  std::istringstream input(text);
  return meas::expand_finfets(input, "netlist", top);
}

const test::Register paths("mismatch: every FinFET under the instances, by ngspice's name", [] {
  const auto devices = expand(netlist, {{"xbuf", "pair"}, {"XOne", "INV"}});
  check(devices.size() == 7, "7 FinFETs, got " + std::to_string(devices.size()));
  check(devices[0].path == "n.xbuf.nkeep" && devices[0].nfin == 2, "own device first: " + devices[0].path);
  check(devices[1].path == "n.xbuf.xfirst.nn" && devices[1].nfin == 4, "nested: " + devices[1].path);
  check(devices[2].path == "n.xbuf.xfirst.np" && devices[2].nfin == 1, "nested PMOS");
  check(devices[6].path == "n.xone.np", "second top instance, lower case: " + devices[6].path);
});

const test::Register draws("mismatch: seeded, per device, sigma over sqrt(nfin)", [] {
  // Same seed and path, same draw; another seed or path, another draw
  check(meas::normal_draw(3, "n.x.a") == meas::normal_draw(3, "n.x.a"), "repeatable");
  check(meas::normal_draw(3, "n.x.a") != meas::normal_draw(4, "n.x.a"), "seed changes it");
  check(meas::normal_draw(3, "n.x.a") != meas::normal_draw(3, "n.x.b"), "path changes it");
  // 40000 draws: mean 0 and sigma 1 within their sampling error (4 sigma)
  double sum = 0, square = 0;
  const int count = 40000;
  for (int k = 0; k < count; ++k) {
    const double z = meas::normal_draw(static_cast<std::uint64_t>(k % 200), "n.x.d" + std::to_string(k / 200));
    sum += z;
    square += z * z;
  }
  check_near(sum / count, 0, 4 / std::sqrt(count), "mean");
  check_near(std::sqrt(square / count), 1, 4 / std::sqrt(2.0 * count), "sigma");
  // A 4-fin device gets half the one-fin offset
  const meas::Finfet one{"n.x.f", 1}, four{"n.x.f", 4};
  check_near(meas::threshold_offset_v(7, four, 0.012), meas::threshold_offset_v(7, one, 0.012) / 2, 1e-15,
             "sigma / sqrt(4)");
});

const test::Register parameters("mismatch: nfin from subcircuit parameters, defaults and products", [] {
  const char* text =
      ".subckt inv a y vdd vss nfin=1\n"
      "Nn y a vss vss nmos_rvt l=20n nfin={nfin} $ sized per instance\n"
      "Np y a vdd vdd pmos_rvt l=20n nfin={2*nfin}\n"
      ".ends inv\n"
      ".subckt amp a y vdd vss size=1\n"
      "Ntail t a vss vss nmos_lvt l=40n nfin={4*size}\n"
      "Xdrive a y vdd vss inv nfin={size*3}\n"
      "Xplain a y vdd vss inv\n"
      ".ends amp\n";
  const auto devices = expand(text, {{"x1", "amp"}});
  check(devices.size() == 5, "5 FinFETs, got " + std::to_string(devices.size()));
  check(devices[0].path == "n.x1.ntail" && devices[0].nfin == 4, "default size 1: " + std::to_string(devices[0].nfin));
  check(devices[1].path == "n.x1.xdrive.nn" && devices[1].nfin == 3, "instance nfin={size*3}");
  check(devices[2].nfin == 6, "{2*nfin} of the instance's 3");
  check(devices[3].path == "n.x1.xplain.nn" && devices[3].nfin == 1, "the subcircuit's default nfin");
  const std::string sized = std::string(text) + ".subckt top a y vdd vss\nXa a y vdd vss amp size=2\n.ends top\n";
  const auto nested = expand(sized, {{"xt", "top"}});
  check(nested[0].nfin == 8 && nested[1].nfin == 6, "size=2 from the level above");
  check_throws([] { expand(".subckt a x\nNn x x 0 0 nmos_rvt nfin={2*w}\n.ends\n", {{"x1", "a"}}); },
               "a parameter with no value");
  check_throws([] { expand(".subckt a x\nNn x x 0 0 nmos_rvt nfin={2+1}\n.ends\n", {{"x1", "a"}}); },
               "a sum is not read");
});

const test::Register bad("mismatch: garbled netlists and unknown subcircuits fail", [] {
  check_throws([] { expand(netlist, {{"xbuf", "nosuch"}}); }, "unknown subcircuit");
  check_throws([] { expand(".subckt a x\nNn x x 0 0 nmos_rvt l=20n\n.ends\n", {{"x1", "a"}}); }, "no nfin");
  check_throws([] { expand(".subckt a x\nNn x x 0 0 nmos_rvt nfin=two\n.ends\n", {{"x1", "a"}}); }, "bad nfin");
  check_throws([] { expand(".subckt a x\nNn x x 0 0 nmos_rvt nfin=2\n", {{"x1", "a"}}); }, "no .ends");
  check_throws([] { expand(".subckt a x\nXb x b\n.ends\n", {{"x1", "a"}}); }, "instance of a missing subcircuit");
  check_throws([] { expand(".subckt a x\nCa x 0 1f\n.ends\n", {{"x1", "a"}}); }, "no FinFET at all");
  check_throws([] { expand(netlist, {{"buf", "pair"}}); }, "top instance not an X");
});

}  // namespace
