// Output files and logs of ngspice
#include <cstdlib>
#include <filesystem>

#include "cases.h"
#include "check.h"
#include "ngspice.h"

using namespace roavel::isf;

int main() {
    std::cout << "ngspice: a good wrdata file" << std::endl;
    auto table = read_wrdata(case_path("isf_wrdata_good.txt"), 3);
    check(table.rows() == 40, "40 rows");
    check(table.names.size() == 3 && table.names[1] == "v(p0)", "names from the header line");
    check_near(table.column("v(p4)")[5], 0.5 - 0.2 * std::sin(2 * M_PI * 5e-12 / 20e-12), 1e-9, "a value of v(p4)");

    std::cout << "ngspice: bad wrdata files fail with a clear message" << std::endl;
    check(throws_with([] { read_wrdata(case_path("isf_wrdata_missing.txt"), 3); }, "missing"), "missing file");
    check(throws_with([] { read_wrdata(case_path("isf_wrdata_empty.txt"), 3); }, "empty"), "empty file");
    check(throws_with([] { read_wrdata(case_path("isf_wrdata_garbled.txt"), 3); }, "not a number"), "garbled number");
    check(throws_with([] { read_wrdata(case_path("isf_wrdata_truncated.txt"), 3); }, "truncated"), "truncated file");
    check(throws_with([] { read_wrdata(case_path("isf_wrdata_short_row.txt"), 3); }, "columns"), "row with a column missing");
    check(throws_with([] { read_wrdata(case_path("isf_wrdata_good.txt"), 4); }, "expected 4"), "wrong column count");
    check(throws_with([] { read_wrdata(case_path("isf_wrdata_good.txt"), 3, 100); }, "truncated"), "too few rows");

    std::cout << "ngspice: logs" << std::endl;
    check(throws_with([] { check_log("kick", read_case("isf_log_aborted.txt")); }, "Timestep too small"),
          "an aborted run fails although ngspice exits with 0");
    bool good = true;
    try {
        check_log("kick", read_case("isf_log_good.txt"));
    } catch (const std::exception&) {
        good = false;
    }
    check(good, "a clean log passes");

    std::cout << "ngspice: a deck that aborts, run for real" << std::endl;
    auto folder = std::filesystem::path("build/isf/tests/run_abort");
    std::filesystem::create_directories(folder);
    std::string deck = "* deck with an unknown subcircuit\nx1 a 0 no_such_cell\nr1 a 0 1k\n.tran 1p 10p\n"
                       ".control\nrun\nquit\n.endc\n.end\n";
    check(throws_with([&] { run_deck(folder, "abort", deck, {"out.txt"}); }, "abort"), "the run fails and names its deck");
    std::string quiet = "* deck that writes no output\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nquit\n.endc\n.end\n";
    check(throws_with([&] { run_deck(folder, "quiet", quiet, {"out.txt"}); }, "was not written"), "a missing output fails");

    std::cout << "ngspice: garbled and cut runs from a stand-in ngspice" << std::endl;
    auto bin = std::filesystem::absolute("build/isf/tests/fake_bin");
    std::filesystem::create_directories(bin);
    std::filesystem::remove(bin / "ngspice");
    std::filesystem::create_symlink(std::filesystem::absolute(case_path("isf_fake_ngspice.sh")), bin / "ngspice");
    std::string path = std::getenv("PATH") ? std::getenv("PATH") : "";
    setenv("PATH", (bin.string() + ":" + path).c_str(), 1);
    std::string writer = "* deck that writes a wave\nv1 a 0 1\nr1 a 0 1k\n.control\nrun\nwrdata wave.txt v(a) v(b)\nquit\n.endc\n.end\n";
    setenv("FAKE_NGSPICE", "aborted", 1);
    check(throws_with([&] { run_deck(folder, "fake", writer, {"wave.txt"}); }, "simulation(s) aborted"),
          "an abort with exit 0 is caught from the log");
    setenv("FAKE_NGSPICE", "truncated", 1);
    check(throws_with([&] {
              run_deck(folder, "fake", writer, {"wave.txt"});
              read_wrdata(folder / "wave.txt", 3);
          }, "truncated"), "a cut wrdata file is caught");
    setenv("FAKE_NGSPICE", "garbled", 1);
    check(throws_with([&] {
              run_deck(folder, "fake", writer, {"wave.txt"});
              read_wrdata(folder / "wave.txt", 3);
          }, "not a number"), "a garbled wrdata file is caught");
    setenv("FAKE_NGSPICE", "", 1);
    check(throws_with([&] { run_deck(folder, "fake", writer, {"wave.txt"}); }, "exit 3"), "a non-zero exit is caught");
    setenv("PATH", path.c_str(), 1);

    std::cout << "ngspice: includes" << std::endl;
    check(throws_with([] { include_lines("no_such_header.sp", {"spice/ring.sp"}); }, "missing"), "a missing header fails");
    check(throws_with([] { include_lines("spice/ring.sp", {}); }, "--netlist"), "no netlist fails");
    return finish("test_ngspice");
}
