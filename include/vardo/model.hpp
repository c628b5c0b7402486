#pragma once

#include <map>
#include <string>
#include <vector>

#include "vardo/problem.hpp"

namespace vardo::cellgen {

enum class Stage { placement, routing, whole };

struct ModelOptions {
  int sites = 0;                  // width bound: sites <= this
  Stage stage = Stage::whole;
  const Placement* fixed = nullptr;  // routing: the placement routed
  bool free_flips = false;           // routing: the columns of fixed only, flips and sharing chosen
  bool free_p_columns = false;       // routing: the n columns of fixed only, pfets placed over them
  std::vector<Placement> refused;    // placement: placements whose routing failed
  int span_bound = -1;               // placement: bound on the total net span in columns (search order)
  int pair_bound = 0;                // placement: least count of n and p gates on one poly line (search order)
  int break_bound = -1;              // placement: bound on the count of diffusion breaks (search order)
  bool search_order = true;          // placement: the search-order constraints above and beside them
  long long rlimit = 200000000;
  int seed = 1;
};

// Writes the SMT-LIB2 model. Every rule constraint carries a comment naming its kit rule. The text
// is a pure function of (problem, opts).
std::string build_model(const Problem& p, const ModelOptions& opts);

// The placement in an answer; with columns, the columns are those and only flips and sharing are read.
Placement read_placement(const Problem& p, const std::map<std::string, long long>& v,
                         const Placement* columns = nullptr);

}  // namespace vardo::cellgen
