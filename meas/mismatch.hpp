// Threshold mismatch draws for every FinFET under the given subcircuit instances
#pragma once

#include <cmath>
#include <cstdint>
#include <istream>
#include <string>
#include <utility>
#include <vector>

namespace meas {

struct Finfet {
  std::string path;   // ngspice's instance name, lower case: n.xphbuf.xphase0.nin_p
  int nfin = 0;
};

// Read a netlist's subcircuits and list every FinFET (an N line with nfin=) under each top instance,
// given as (instance name, subcircuit name), through every level of X instances.
std::vector<Finfet> expand_finfets(std::istream& netlist, const std::string& source,
                                   const std::vector<std::pair<std::string, std::string>>& instances);

// Standard normal draw owned by the bench: a function of the seed and the device's path alone, so a
// device keeps its draw when others are added (splitmix64 over FNV-1a, Box-Muller)
double normal_draw(std::uint64_t seed, const std::string& path);

// Threshold offset in V: sigma on one fin over the square root of nfin
inline double threshold_offset_v(std::uint64_t seed, const Finfet& device, double sigma_one_fin_v) {
  return normal_draw(seed, device.path) * sigma_one_fin_v / std::sqrt(static_cast<double>(device.nfin));
}

}  // namespace meas
