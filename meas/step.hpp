// Step response comparison
#pragma once

#include <cstddef>
#include <istream>
#include <string>
#include <vector>

namespace meas {

// Phase error after a reference step, each edge less the error before the step
struct StepResponse {
  double baseline_s = 0.0;
  std::size_t baseline_edges = 0;
  std::vector<double> response_s;  // edge 0 is the first reference edge after the step
};

// Edge table of `nskmeas loop --edges-out`: cycle,t_ref_ns,error_ps,edge_kind
StepResponse parse_edge_table(std::istream& input, const std::string& source);

// Model table of `nskmodel step`: cycle,error_ps, cycle 0 the first edge after the step
StepResponse parse_model_table(std::istream& input, const std::string& source);

StepResponse read_edge_table(const std::string& path);
StepResponse read_model_table(const std::string& path);

struct StepComparison {
  double worst_s = 0.0;  // largest |a - b| over the edges both hold
  std::size_t worst_edge = 0;
  std::size_t edges = 0;
};

StepComparison compare_steps(const std::vector<double>& a_s, const std::vector<double>& b_s,
                             std::size_t least_edges);

}  // namespace meas
