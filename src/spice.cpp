#include "spice.hpp"

#include <sys/wait.h>

#include <array>
#include <atomic>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <mutex>
#include <regex>
#include <sstream>
#include <thread>
#include <vector>

#include "csv.hpp"
#include "error.hpp"

namespace fs = std::filesystem;

namespace numpisheet {

std::string read_file(const std::string& path)
{
    std::ifstream in(path, std::ios::binary);
    if (!in)
        fail("cannot read ", path);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

void write_file(const std::string& path, const std::string& text)
{
    fs::path target(path);
    if (target.has_parent_path())
        fs::create_directories(target.parent_path());
    std::ofstream out(path, std::ios::binary);
    if (!out)
        fail("cannot write ", path);
    out << text;
    if (!out)
        fail("cannot write ", path);
}

std::string spice_number(double value)
{
    std::ostringstream text;
    text << std::setprecision(9) << value;
    return text.str();
}

// model header

namespace {

std::string pdk_root()
{
    const char* root = std::getenv("PDK_ROOT");
    return root && *root ? root : "/opt/pdk";
}

std::string combined_library(const std::string& kit)
{
    if (kit != "sky130")
        fail("kit '", kit, "' is not on this machine (known: sky130)");
    return pdk_root() + "/sky130A/libs.tech/combined/sky130.lib.spice";
}

}  // namespace

std::string model_header_text(const std::string& kit, const SpiceCorner& corner)
{
    std::string library = combined_library(kit);
    std::ifstream in(library);
    if (!in)
        fail("cannot read the kit's model library ", library);
    std::string directory = fs::path(library).parent_path().string();

    std::ostringstream header;
    header << "* " << corner.name << "\n";
    bool inside = false;
    bool found = false;
    int includes = 0;
    std::string line;
    while (std::getline(in, line)) {
        std::string text = trim(line);
        if (!inside) {
            if (text == ".lib " + corner.process) {
                inside = true;
                found = true;
            }
            continue;
        }
        if (text.rfind(".endl", 0) == 0)
            break;
        if (text.rfind(".param", 0) == 0) {
            header << text << "\n";
        } else if (text.rfind(".include", 0) == 0) {
            std::string file = trim(text.substr(8));
            if (file.size() >= 2 && (file.front() == '"' || file.front() == '\''))
                file = file.substr(1, file.size() - 2);
            header << ".include " << directory << "/" << file << "\n";
            ++includes;
        }
    }
    if (!found || includes == 0)
        fail(library, ": no model section '", corner.process, "'");
    header << ".option seed=1 \n";
    header << ".temp " << spice_number(corner.temperature) << "\n";
    header << ".param vdd=" << spice_number(corner.vdd) << "\n";
    return header.str();
}

void prepare_run_folder(const std::string& dir)
{
    fs::create_directories(dir);
    write_file(dir + "/.spiceinit", "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n");
}

// running

double SpiceResult::value(const std::string& name) const
{
    auto found = values.find(name);
    if (found == values.end())
        fail("ngspice gave no value '", name, "' (see ", log_path, ")");
    return found->second;
}

std::map<std::string, double> parse_spice_values(const std::string& text)
{
    static const std::regex pattern(
        R"(^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s.*)?$)");
    std::map<std::string, double> values;
    std::istringstream in(text);
    std::string line;
    std::smatch match;
    while (std::getline(in, line)) {
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        if (std::regex_match(line, match, pattern))
            values[match[1].str()] = std::strtod(match[2].str().c_str(), nullptr);
    }
    return values;
}

std::string shell_quote(const std::string& text)
{
    std::string quoted = "'";
    for (char c : text) {
        if (c == '\'')
            quoted += "'\\''";
        else
            quoted += c;
    }
    return quoted + "'";
}

SpiceResult run_ngspice(const std::string& dir, const std::string& deck_file)
{
    std::string log = fs::path(deck_file).stem().string() + ".log";
    // Line-buffered stdout, because ngspice's notes on stderr otherwise land inside a
    // printed value ("capacitance_161 = Note: Starting dynamic gmin stepping").
    std::string command = "cd " + shell_quote(dir) + " && stdbuf -oL ngspice -b " + shell_quote(deck_file) +
                          " > " + shell_quote(log) + " 2>&1 < /dev/null";
    int status = std::system(command.c_str());

    SpiceResult result;
    result.log_path = (fs::path(dir) / log).string();
    if (status == -1 || !WIFEXITED(status))
        fail("ngspice did not run on ", dir, "/", deck_file);
    if (WEXITSTATUS(status) != 0)
        fail("ngspice exited with ", WEXITSTATUS(status), " (see ", result.log_path, ")");

    std::string text = read_file(result.log_path);
    std::istringstream in(text);
    std::string line;
    while (std::getline(in, line)) {
        std::string stripped = trim(line);
        // a failed .measure leaves rc 0, so the log is the only sign
        if (stripped.rfind("Error", 0) == 0 || stripped.find("failed!") != std::string::npos ||
            stripped.rfind("Fatal", 0) == 0 || stripped.find("timestep too small") != std::string::npos)
            fail("ngspice: ", stripped, " (see ", result.log_path, ")");
    }
    result.values = parse_spice_values(text);
    return result;
}

SpiceResult run_with_longer_stops(const std::string& dir, const std::string& deck_file, double& stop, int retries,
                                  const std::function<std::string(double)>& deck, const std::string& where, int* runs)
{
    std::string log = (fs::path(dir) / (fs::path(deck_file).stem().string() + ".log")).string();
    for (int retry = 0;; ++retry) {
        write_file(dir + "/" + deck_file, deck(stop));
        if (runs)
            ++*runs;
        try {
            return run_ngspice(dir, deck_file);
        } catch (const Error& error) {
            // only a measure that ran out of time earns a longer stop
            std::string failed_measure;
            std::istringstream text(fs::exists(log) ? read_file(log) : "");
            for (std::string line; std::getline(text, line);)
                if (line.find("meas") != std::string::npos && line.find("failed!") != std::string::npos) {
                    failed_measure = trim(line);
                    break;
                }
            if (failed_measure.empty())
                fail(where, ": ", error.what());
            if (retry >= retries)
                fail(where, ": '", failed_measure, "' at a stop of ", spice_number(stop), " s after ", retry,
                     " longer stops (", error.what(), ")");
            stop *= 2;
        }
    }
}

void run_jobs(std::size_t count, int workers, const std::string& label,
              const std::function<void(std::size_t, int)>& job)
{
    if (workers < 1)
        workers = 1;
    std::atomic<std::size_t> next{0};
    std::atomic<std::size_t> done{0};
    std::mutex lock;
    std::vector<std::string> errors;
    std::size_t step = count >= 20 ? count / 10 : 1;

    auto worker = [&](int id) {
        for (;;) {
            std::size_t index = next++;
            if (index >= count)
                return;
            try {
                job(index, id);
            } catch (const std::exception& error) {
                std::lock_guard<std::mutex> guard(lock);
                errors.push_back(error.what());
                std::cerr << label << ": job " << index << ": " << error.what() << "\n";
            }
            std::size_t finished = ++done;
            if (finished % step == 0 || finished == count) {
                std::lock_guard<std::mutex> guard(lock);
                std::cerr << label << ": " << finished << " of " << count << " done\n";
            }
        }
    };

    std::vector<std::thread> pool;
    int used = static_cast<int>(std::min<std::size_t>(workers, count ? count : 1));
    for (int id = 0; id < used; ++id)
        pool.emplace_back(worker, id);
    for (auto& thread : pool)
        thread.join();
    if (!errors.empty())
        fail(label, ": ", errors.size(), " of ", count, " jobs failed; first: ", errors.front());
}

std::string read_subckt(const std::string& netlist_path, const std::string& cell)
{
    std::string text = read_file(netlist_path);
    std::istringstream in(text);
    std::ostringstream block;
    std::string line;
    bool inside = false;
    while (std::getline(in, line)) {
        std::string stripped = trim(line);
        std::string lower = stripped;
        for (char& c : lower)
            c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
        if (!inside) {
            std::istringstream words(lower);
            std::string keyword, name;
            words >> keyword >> name;
            std::string wanted = cell;
            for (char& c : wanted)
                c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
            if (keyword == ".subckt" && name == wanted) {
                inside = true;
                block << stripped << "\n";
            }
            continue;
        }
        block << stripped << "\n";
        if (lower.rfind(".ends", 0) == 0)
            return block.str();
    }
    fail(netlist_path, ": no complete subcircuit ", cell);
}

// SHA-256, FIPS 180-4

std::string sha256_hex(const std::string& text)
{
    static const std::array<std::uint32_t, 64> k = {
        0x428a2f98, 0x71374491, 0xb5c0fbcf, 0xe9b5dba5, 0x3956c25b, 0x59f111f1, 0x923f82a4, 0xab1c5ed5,
        0xd807aa98, 0x12835b01, 0x243185be, 0x550c7dc3, 0x72be5d74, 0x80deb1fe, 0x9bdc06a7, 0xc19bf174,
        0xe49b69c1, 0xefbe4786, 0x0fc19dc6, 0x240ca1cc, 0x2de92c6f, 0x4a7484aa, 0x5cb0a9dc, 0x76f988da,
        0x983e5152, 0xa831c66d, 0xb00327c8, 0xbf597fc7, 0xc6e00bf3, 0xd5a79147, 0x06ca6351, 0x14292967,
        0x27b70a85, 0x2e1b2138, 0x4d2c6dfc, 0x53380d13, 0x650a7354, 0x766a0abb, 0x81c2c92e, 0x92722c85,
        0xa2bfe8a1, 0xa81a664b, 0xc24b8b70, 0xc76c51a3, 0xd192e819, 0xd6990624, 0xf40e3585, 0x106aa070,
        0x19a4c116, 0x1e376c08, 0x2748774c, 0x34b0bcb5, 0x391c0cb3, 0x4ed8aa4a, 0x5b9cca4f, 0x682e6ff3,
        0x748f82ee, 0x78a5636f, 0x84c87814, 0x8cc70208, 0x90befffa, 0xa4506ceb, 0xbef9a3f7, 0xc67178f2};
    std::array<std::uint32_t, 8> h = {0x6a09e667, 0xbb67ae85, 0x3c6ef372, 0xa54ff53a,
                                      0x510e527f, 0x9b05688c, 0x1f83d9ab, 0x5be0cd19};
    auto rotate = [](std::uint32_t x, int n) { return (x >> n) | (x << (32 - n)); };

    std::string message = text;
    std::uint64_t bits = static_cast<std::uint64_t>(text.size()) * 8;
    message.push_back(static_cast<char>(0x80));
    while (message.size() % 64 != 56)
        message.push_back('\0');
    for (int shift = 56; shift >= 0; shift -= 8)
        message.push_back(static_cast<char>((bits >> shift) & 0xff));

    for (std::size_t block = 0; block < message.size(); block += 64) {
        std::array<std::uint32_t, 64> w{};
        for (int i = 0; i < 16; ++i)
            for (int b = 0; b < 4; ++b)
                w[i] = (w[i] << 8) | static_cast<unsigned char>(message[block + 4 * i + b]);
        for (int i = 16; i < 64; ++i) {
            std::uint32_t s0 = rotate(w[i - 15], 7) ^ rotate(w[i - 15], 18) ^ (w[i - 15] >> 3);
            std::uint32_t s1 = rotate(w[i - 2], 17) ^ rotate(w[i - 2], 19) ^ (w[i - 2] >> 10);
            w[i] = w[i - 16] + s0 + w[i - 7] + s1;
        }
        auto v = h;
        for (int i = 0; i < 64; ++i) {
            std::uint32_t s1 = rotate(v[4], 6) ^ rotate(v[4], 11) ^ rotate(v[4], 25);
            std::uint32_t choice = (v[4] & v[5]) ^ (~v[4] & v[6]);
            std::uint32_t t1 = v[7] + s1 + choice + k[i] + w[i];
            std::uint32_t s0 = rotate(v[0], 2) ^ rotate(v[0], 13) ^ rotate(v[0], 22);
            std::uint32_t majority = (v[0] & v[1]) ^ (v[0] & v[2]) ^ (v[1] & v[2]);
            std::uint32_t t2 = s0 + majority;
            v = {t1 + t2, v[0], v[1], v[2], v[3] + t1, v[4], v[5], v[6]};
        }
        for (int i = 0; i < 8; ++i)
            h[i] += v[i];
    }
    std::ostringstream hex;
    for (std::uint32_t word : h)
        hex << std::hex << std::setw(8) << std::setfill('0') << word;
    return hex.str();
}

}  // namespace numpisheet
