#pragma once

#include <cstddef>
#include <functional>
#include <map>
#include <string>

namespace numpisheet {

struct SpiceCorner {
    std::string name;          // ss_n40C_1v44
    std::string process;       // ss
    double vdd = 0;
    double temperature = 0;
};

// The corner's model section of the kit's combined library, one .include a file, then
// seed, temperature and supply: the same text as signoff's own header.
std::string model_header_text(const std::string& kit, const SpiceCorner& corner);

// A run folder holds .spiceinit (one thread, no model check, hsa) and the decks of one worker.
void prepare_run_folder(const std::string& dir);

struct SpiceResult {
    std::map<std::string, double> values;    // every "name = number" line printed
    std::string log_path;

    double value(const std::string& name) const;   // missing: error naming the log
    bool has(const std::string& name) const { return values.count(name) != 0; }
};

// ngspice -b DECK in DIR; a non-zero exit or an error line in the log is an error.
SpiceResult run_ngspice(const std::string& dir, const std::string& deck_file);

// run_ngspice on the deck that deck(stop) gives, written into dir as deck_file. Where the only
// failure is a .measure that ran out of time, the stop is doubled, at most retries times; any
// other failure, or the last, is an error naming where. stop holds the stop that served, and
// runs counts the decks run.
SpiceResult run_with_longer_stops(const std::string& dir, const std::string& deck_file, double& stop, int retries,
                                  const std::function<std::string(double)>& deck, const std::string& where,
                                  int* runs = nullptr);

// Parses "name = number" lines; exposed for tests.
std::map<std::string, double> parse_spice_values(const std::string& text);

// Runs count jobs on a pool of workers; job(index, worker). Progress goes to stderr.
// The first error is rethrown after every started job has finished; all errors are printed.
void run_jobs(std::size_t count, int workers, const std::string& label,
              const std::function<void(std::size_t index, int worker)>& job);

// Text of one .subckt ... .ends block of a netlist file; missing is an error.
std::string read_subckt(const std::string& netlist_path, const std::string& cell);

std::string sha256_hex(const std::string& text);

std::string read_file(const std::string& path);
void write_file(const std::string& path, const std::string& text);

// Format a number for a deck or a CSV with enough digits to round-trip.
std::string spice_number(double value);

// A word for /bin/sh, in single quotes.
std::string shell_quote(const std::string& text);

}  // namespace numpisheet
