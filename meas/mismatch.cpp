// Threshold mismatch draws
#include "mismatch.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <map>
#include <optional>
#include <sstream>

#include "waveform.hpp"

namespace meas {

namespace {

std::string lower(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(),
                 [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
  return text;
}

// A value as the netlist writes it: a number, a parameter, or {a*b*..} of those
using Expression = std::string;
using Parameters = std::map<std::string, Expression>;
using Values = std::map<std::string, long>;

struct Device {
  std::string path;  // relative to the subcircuit
  Expression nfin;
};

struct Instance {
  std::string name;
  std::string subcircuit;
  Parameters parameters;  // given on the instance line
};

struct Subcircuit {
  std::vector<Device> devices;
  std::vector<Instance> instances;
  Parameters defaults;  // given on the .subckt line
};

// A whole number from an expression: a product of whole numbers and parameters with values
long evaluate(const Expression& text, const Values& values, const std::string& where) {
  std::string body = text;
  if (body.size() >= 2 && body.front() == '{' && body.back() == '}') body = body.substr(1, body.size() - 2);
  if (body.empty()) throw Error(where + ": empty value '" + text + "'");
  long product = 1;
  std::istringstream factors(body);
  for (std::string factor; std::getline(factors, factor, '*');) {
    if (factor.empty()) throw Error(where + ": '" + text + "' is not a product");
    if (std::isdigit(static_cast<unsigned char>(factor[0]))) {
      char* end = nullptr;
      const long value = std::strtol(factor.c_str(), &end, 10);
      if (*end != '\0') throw Error(where + ": '" + factor + "' in '" + text + "' is not a whole number");
      product *= value;
    } else {
      const auto found = values.find(factor);
      if (found == values.end()) throw Error(where + ": '" + factor + "' in '" + text + "' has no value");
      product *= found->second;
    }
    if (product > 100000) throw Error(where + ": '" + text + "' is too large");
  }
  return product;
}

// Name and expression of a name=value token; nothing for another token
std::optional<std::pair<std::string, Expression>> assignment(const std::string& token) {
  const auto equals = token.find('=');
  if (equals == std::string::npos) return std::nullopt;
  return std::make_pair(token.substr(0, equals), token.substr(equals + 1));
}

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
            const Parameters& given, const Values& outer, const std::string& prefix, int depth,
            std::vector<Finfet>& out) {
  if (depth > 32) throw Error("subcircuit '" + name + "' nests more than 32 levels");
  const auto found = library.find(name);
  if (found == library.end()) throw Error("subcircuit '" + name + "' is not in the netlist");
  const Subcircuit& subcircuit = found->second;
  // The instance's parameters, in the values of the level above, over the subcircuit's defaults
  Values values;
  const std::string where = "instance " + prefix + " of " + name;
  for (const auto& [key, expression] : subcircuit.defaults) values[key] = evaluate(expression, {}, where);
  for (const auto& [key, expression] : given) values[key] = evaluate(expression, outer, where);
  for (const auto& device : subcircuit.devices) {
    const long nfin = evaluate(device.nfin, values, where + ", device " + device.path);
    if (nfin < 1 || nfin > 1000)
      throw Error(where + ", device " + device.path + ": nfin " + std::to_string(nfin) + " is not a fin count");
    out.push_back({"n." + prefix + "." + device.path, static_cast<int>(nfin)});
  }
  for (const auto& instance : subcircuit.instances)
    expand(library, instance.subcircuit, instance.parameters, values, prefix + "." + instance.name, depth + 1,
           out);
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
      for (std::size_t k = 2; k < tokens.size(); ++k)
        if (const auto given = assignment(tokens[k])) open->defaults[given->first] = given->second;
    } else if (tokens[0] == ".ends") {
      if (!open) throw Error(where + ": .ends with no .subckt");
      open = nullptr;
    } else if (open && tokens[0][0] == 'n') {
      Expression nfin;
      for (const auto& token : tokens)
        if (const auto given = assignment(token); given && given->first == "nfin") nfin = given->second;
      if (nfin.empty()) throw Error(where + ": device '" + tokens[0] + "' has no nfin");
      open->devices.push_back({tokens[0], nfin});
    } else if (open && tokens[0][0] == 'x') {
      Instance instance{tokens[0], "", {}};
      for (auto token = tokens.rbegin(); token != tokens.rend(); ++token)
        if (const auto given = assignment(*token)) {
          instance.parameters[given->first] = given->second;
        } else {
          instance.subcircuit = *token;
          break;
        }
      if (tokens.size() < 2 || instance.subcircuit == tokens[0])
        throw Error(where + ": instance with no subcircuit");
      open->instances.push_back(instance);
    }
  }
  if (open) throw Error(source + ": last subcircuit has no .ends");

  // List the devices under each top instance
  std::vector<Finfet> devices;
  for (const auto& [instance, name] : instances) {
    if (instance.empty() || lower(instance)[0] != 'x')
      throw Error("top instance '" + instance + "' does not start with x");
    expand(library, lower(name), {}, {}, lower(instance), 0, devices);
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
