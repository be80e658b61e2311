// ngspice runs and their output files
#pragma once

#include <filesystem>
#include <stdexcept>
#include <string>
#include <vector>

namespace roavel::isf {

// Any failed run, missing or unreadable output. The message names the file or deck.
struct SimError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// One ngspice run: its log and the CPU seconds of the ngspice process.
struct RunResult {
    std::string log;
    double cpu_s = 0;
};

// Write the folder's .spiceinit: one thread, no model check, 10 digits, the BSIM-CMG OSDI
// model from $PDK_ROOT (default /opt/pdk).
void write_spiceinit(const std::filesystem::path& folder);

// Write DECK as FOLDER/NAME.sp and run `ngspice -b -o NAME.log NAME.sp` in FOLDER.
// Every file in `expect` is removed first and must exist and be non-empty afterwards.
// Throws SimError on a non-zero exit, a fatal message in the log (ngspice can abort
// with exit 0) or a missing output.
RunResult run_deck(const std::filesystem::path& folder, const std::string& name, const std::string& deck,
                   const std::vector<std::string>& expect = {});

// Throw SimError if the log holds a message that voids the run (as benches/ngspice_run.py).
void check_log(const std::string& name, const std::string& log);

// Columns of a `wrdata` ASCII file written with `set wr_singlescale` and `set wr_vecnames`:
// the first column is the scale (time or frequency), then one column for each vector.
struct Table {
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;

    std::size_t rows() const { return columns.empty() ? 0 : columns[0].size(); }
    const std::vector<double>& column(const std::string& name) const;
};

// Read a wrdata file that must hold exactly `columns` columns (scale included) and at
// least `min_rows` rows. Throws SimError for a missing, empty, truncated or non-numeric
// file or a wrong column count.
Table read_wrdata(const std::filesystem::path& path, std::size_t columns, std::size_t min_rows = 2);

// Deck lines that include the corner header and the netlists, in order.
std::vector<std::string> include_lines(const std::string& header, const std::vector<std::string>& netlists);

// Last lines of a text, for error messages.
std::string tail(const std::string& text, int lines = 20);

}  // namespace roavel::isf
