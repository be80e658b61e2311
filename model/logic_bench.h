// Self-checking logic bench around the model
#pragma once

#include <ostream>
#include <string>

namespace roavel {

int run_logic_bench(const std::string& params_dir, std::ostream& out);

}  // namespace roavel
