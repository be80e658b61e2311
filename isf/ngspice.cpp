// ngspice runs and their output files
#include "ngspice.h"

#include <sys/resource.h>
#include <sys/wait.h>
#include <unistd.h>

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <iostream>
#include <regex>
#include <sstream>

namespace roavel::isf {

namespace fs = std::filesystem;

namespace {

std::string read_text(const fs::path& path) {
    std::ifstream in(path, std::ios::binary);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

double children_cpu_s() {
    rusage usage{};
    getrusage(RUSAGE_CHILDREN, &usage);
    return usage.ru_utime.tv_sec + usage.ru_stime.tv_sec + 1e-6 * (usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);
}

// Run a program in a folder with its output to a file; return its exit status
int run_in(const fs::path& folder, const std::vector<std::string>& argv, const fs::path& output) {
    pid_t pid = fork();
    if (pid < 0) throw SimError(std::string("fork failed: ") + std::strerror(errno));
    if (pid == 0) {
        if (chdir(folder.c_str()) != 0) _exit(126);
        FILE* out = std::fopen(output.c_str(), "w");
        FILE* in = std::fopen("/dev/null", "r");
        if (!out || !in) _exit(126);
        dup2(fileno(in), 0);
        dup2(fileno(out), 1);
        dup2(fileno(out), 2);
        std::vector<char*> args;
        for (const auto& a : argv) args.push_back(const_cast<char*>(a.c_str()));
        args.push_back(nullptr);
        execvp(args[0], args.data());
        _exit(127);
    }
    int status = 0;
    while (waitpid(pid, &status, 0) < 0) {
        if (errno != EINTR) throw SimError(std::string("waitpid failed: ") + std::strerror(errno));
    }
    if (WIFEXITED(status)) return WEXITSTATUS(status);
    return 128 + (WIFSIGNALED(status) ? WTERMSIG(status) : 0);
}

}  // namespace

void write_spiceinit(const fs::path& folder) {
    const char* root = std::getenv("PDK_ROOT");
    std::string pdk = root && *root ? root : "/opt/pdk";
    std::ofstream out(folder / ".spiceinit");
    out << "set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n"
        << "osdi " << pdk << "/asap7/models/osdi/bsimcmg.osdi\n";
    if (!out) throw SimError("cannot write " + (folder / ".spiceinit").string());
}

std::string tail(const std::string& text, int lines) {
    std::size_t end = text.size();
    while (end > 0 && text[end - 1] == '\n') --end;
    std::size_t start = end;
    while (lines-- > 0 && start > 0) {
        std::size_t found = text.rfind('\n', start - 1);
        if (found == std::string::npos) return text.substr(0, end);
        start = found;
    }
    return text.substr(start == 0 ? 0 : start + 1, end - (start == 0 ? 0 : start + 1));
}

void check_log(const std::string& name, const std::string& log) {
    using std::regex;
    static const std::vector<regex> fatal = {
        regex("timestep too small", regex::icase),
        regex("simulation\\(s\\) aborted", regex::icase),
        regex("(^|\\n)[ \\t]*Error\\b"),
        regex("could not find a valid modelname", regex::icase),
        regex("unknown subckt", regex::icase),
        regex("no such vector", regex::icase),
        regex("(^|\\n)[ \\t]*fatal", regex::icase),
        regex("operating point could not be simulated", regex::icase),
        regex("transient op failed", regex::icase),
    };
    for (const auto& pattern : fatal) {
        std::smatch match;
        if (std::regex_search(log, match, pattern)) {
            std::string found = match.str(0);
            found.erase(0, found.find_first_not_of(" \t\n"));
            throw SimError(name + ": ngspice reported '" + found + "'\n" + tail(log));
        }
    }
}

RunResult run_deck(const fs::path& where, const std::string& name, const std::string& deck,
                   const std::vector<std::string>& expect) {
    fs::create_directories(where);
    fs::path folder = fs::absolute(where);
    write_spiceinit(folder);
    fs::path deck_path = folder / (name + ".sp");
    fs::path log_path = folder / (name + ".log");
    {
        std::ofstream out(deck_path);
        out << deck;
        if (!out) throw SimError("cannot write " + deck_path.string());
    }
    for (const auto& file : expect) fs::remove(folder / file);
    fs::remove(log_path);

    std::cerr << "ngspice " << name << std::endl;
    double before = children_cpu_s();
    int status = run_in(folder, {"ngspice", "-b", "-o", log_path.filename().string(), deck_path.filename().string()},
                        folder / (name + ".out"));
    RunResult result;
    result.cpu_s = children_cpu_s() - before;
    result.log = read_text(log_path) + read_text(folder / (name + ".out"));
    if (status == 127) throw SimError(name + ": ngspice could not be started (is it on PATH?)");
    if (status != 0) throw SimError(name + ": ngspice exit " + std::to_string(status) + "\n" + tail(result.log));
    check_log(name, result.log);
    for (const auto& file : expect) {
        fs::path path = folder / file;
        if (!fs::exists(path) || fs::file_size(path) == 0)
            throw SimError(name + ": expected output " + file + " was not written\n" + tail(result.log));
    }
    return result;
}

const std::vector<double>& Table::column(const std::string& name) const {
    for (std::size_t k = 0; k < names.size(); ++k)
        if (names[k] == name) return columns[k];
    throw SimError("no column " + name + " in wrdata table");
}

Table read_wrdata(const fs::path& path, std::size_t columns, std::size_t min_rows) {
    if (!fs::is_regular_file(path)) throw SimError(path.string() + ": wrdata file is missing");
    std::string text = read_text(path);
    if (text.find_first_not_of(" \t\r\n") == std::string::npos) throw SimError(path.string() + ": wrdata file is empty");

    // A file that ngspice finished ends with a newline
    if (text.back() != '\n') throw SimError(path.string() + ": last line is cut (truncated file)");
    std::istringstream in(text);
    std::string line;
    Table table;
    std::size_t number = 0;

    // Read the vector names
    while (std::getline(in, line)) {
        ++number;
        if (line.find_first_not_of(" \t\r") != std::string::npos) break;
    }
    if (number == 0 || line.find_first_not_of(" \t\r") == std::string::npos)
        throw SimError(path.string() + ": wrdata file is empty");
    {
        std::istringstream words(line);
        std::string word;
        while (words >> word) table.names.push_back(word);
    }
    if (table.names.size() != columns)
        throw SimError(path.string() + ": header has " + std::to_string(table.names.size()) + " columns, expected " +
                       std::to_string(columns) + " (is wr_vecnames set?)");
    table.columns.assign(columns, {});

    // Read the rows; a short last line means the file was cut
    while (std::getline(in, line)) {
        ++number;
        if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
        const char* p = line.c_str();
        std::size_t count = 0;
        while (true) {
            while (*p == ' ' || *p == '\t' || *p == '\r') ++p;
            if (!*p) break;
            char* end = nullptr;
            errno = 0;
            double value = std::strtod(p, &end);
            if (end == p || (*end && *end != ' ' && *end != '\t' && *end != '\r') || errno == ERANGE ||
                !std::isfinite(value))
                throw SimError(path.string() + ":" + std::to_string(number) + ": not a number: '" + line + "'");
            if (count < columns) table.columns[count].push_back(value);
            ++count;
            p = end;
        }
        if (count != columns)
            throw SimError(path.string() + ":" + std::to_string(number) + ": " + std::to_string(count) +
                           " columns, expected " + std::to_string(columns) + " (truncated or garbled file)");
    }
    if (table.rows() < min_rows)
        throw SimError(path.string() + ": " + std::to_string(table.rows()) + " rows, expected at least " +
                       std::to_string(min_rows) + " (truncated file)");
    const auto& scale = table.columns[0];
    for (std::size_t k = 1; k < scale.size(); ++k)
        if (!(scale[k] >= scale[k - 1]))
            throw SimError(path.string() + ": scale column falls at row " + std::to_string(k + 1) + " (garbled file)");
    return table;
}

std::vector<std::string> include_lines(const std::string& header, const std::vector<std::string>& netlists) {
    std::vector<std::string> lines;
    if (header.empty()) throw SimError("no --header file given");
    if (!fs::is_regular_file(header)) throw SimError("header " + header + " is missing");
    lines.push_back(".include " + fs::absolute(header).string());
    if (netlists.empty()) throw SimError("no --netlist file given");
    for (const auto& file : netlists) {
        if (!fs::is_regular_file(file)) throw SimError("netlist " + file + " is missing");
        lines.push_back(".include " + fs::absolute(file).string());
    }
    return lines;
}

}  // namespace roavel::isf
