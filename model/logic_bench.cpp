// Self-checking logic bench around the model
#include "logic_bench.h"

namespace roavel {

int run_logic_bench(const std::string&, std::ostream&) { return 1; }

}  // namespace roavel
