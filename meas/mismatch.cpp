// Threshold mismatch draws
#include "mismatch.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <map>
#include <sstream>

#include "waveform.hpp"

namespace meas {

namespace {

std::string lower(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(),
                 [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
  return text;
}

struct Subcircuit {
  std::vector<Finfet> devices;                                  // paths relative to the subcircuit
  std::vector<std::pair<std::string, std::string>> instances;   // (name, subcircuit)
};

std::uint64_t splitmix64(std::uint64_t& state) {
  std::uint64_t z = (state += 0x9e3779b97f4a7c15ULL);
  z = (z ^ (z >> 30)) * 0xbf58476d1ce4e5b9ULL;
  z = (z ^ (z >> 27)) * 0x94d049bb133111ebULL;
  return z ^ (z >> 31);
}

// Uniform in (0, 1) from the top 53 bits
double open_uniform(std::uint64_t bits) {
  return (static_cast<double>(bits >> 11) + 0.5) / 9007199254740992.0;
}

void expand(const std::map<std::string, Subcircuit>& library, const std::string& name,
            const std::string& prefix, int depth, std::vector<Finfet>& out) {
  if (depth > 32) throw Error("subcircuit '" + name + "' nests more than 32 levels");
  const auto found = library.find(name);
  if (found == library.end()) throw Error("subcircuit '" + name + "' is not in the netlist");
  for (const auto& device : found->second.devices)
    out.push_back({"n." + prefix + "." + device.path, device.nfin});
  for (const auto& [instance, child] : found->second.instances)
    expand(library, child, prefix + "." + instance, depth + 1, out);
}

}  // namespace

std::vector<Finfet> expand_finfets(std::istream& netlist, const std::string& source,
                                   const std::vector<std::pair<std::string, std::string>>& instances) {
  // Read the subcircuits
  std::map<std::string, Subcircuit> library;
  Subcircuit* open = nullptr;
  std::string line;
  std::size_t number = 0;
  while (std::getline(netlist, line)) {
    ++number;
    const std::string where = source + ":" + std::to_string(number);
    const auto comment = line.find('$');
    if (comment != std::string::npos) line.erase(comment);
    std::istringstream stream(line);
    std::vector<std::string> tokens;
    for (std::string token; stream >> token;) tokens.push_back(lower(token));
    if (tokens.empty() || tokens[0][0] == '*') continue;
    if (tokens[0][0] == '+') throw Error(where + ": continuation lines are not read");
    if (tokens[0] == ".subckt") {
      if (open) throw Error(where + ": .subckt inside a subcircuit");
      if (tokens.size() < 2) throw Error(where + ": .subckt with no name");
      const auto made = library.emplace(tokens[1], Subcircuit{});
      if (!made.second) throw Error(where + ": subcircuit '" + tokens[1] + "' defined twice");
      open = &made.first->second;
    } else if (tokens[0] == ".ends") {
      if (!open) throw Error(where + ": .ends with no .subckt");
      open = nullptr;
    } else if (open && tokens[0][0] == 'n') {
      int nfin = 0;
      for (const auto& token : tokens)
        if (token.compare(0, 5, "nfin=") == 0) {
          const std::string field = token.substr(5);
          char* end = nullptr;
          const long value = std::strtol(field.c_str(), &end, 10);
          if (field.empty() || *end != '\0' || value < 1 || value > 1000)
            throw Error(where + ": nfin '" + field + "' is not a fin count");
          nfin = static_cast<int>(value);
        }
      if (nfin == 0) throw Error(where + ": device '" + tokens[0] + "' has no nfin");
      open->devices.push_back({tokens[0], nfin});
    } else if (open && tokens[0][0] == 'x') {
      std::string child;
      for (auto token = tokens.rbegin(); token != tokens.rend(); ++token)
        if (token->find('=') == std::string::npos) {
          child = *token;
          break;
        }
      if (tokens.size() < 2 || child == tokens[0]) throw Error(where + ": instance with no subcircuit");
      open->instances.emplace_back(tokens[0], child);
    }
  }
  if (open) throw Error(source + ": last subcircuit has no .ends");

  // List the devices under each top instance
  std::vector<Finfet> devices;
  for (const auto& [instance, name] : instances) {
    if (instance.empty() || lower(instance)[0] != 'x')
      throw Error("top instance '" + instance + "' does not start with x");
    expand(library, lower(name), lower(instance), 0, devices);
  }
  if (devices.empty()) throw Error(source + ": no FinFET under the given instances");
  return devices;
}

double normal_draw(std::uint64_t seed, const std::string& path) {
  std::uint64_t hash = 0xcbf29ce484222325ULL;
  for (unsigned char c : path) {
    hash ^= c;
    hash *= 0x100000001b3ULL;
  }
  std::uint64_t state = hash ^ splitmix64(seed);
  const double u1 = open_uniform(splitmix64(state));
  const double u2 = open_uniform(splitmix64(state));
  return std::sqrt(-2.0 * std::log(u1)) * std::cos(6.283185307179586 * u2);
}

}  // namespace meas
