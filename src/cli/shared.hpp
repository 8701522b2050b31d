#pragma once

#include "cli/options.hpp"

#include "elspread/reduction/line.hpp"
#include "elspread/reduction/mna.hpp"
#include "elspread/reduction/reduce.hpp"
#include "elspread/reduction/sampling.hpp"
#include "elspread/spice/pad_deck.hpp"
#include "elspread/spice/transient.hpp"

#include <chrono>
#include <functional>
#include <map>
#include <set>
#include <string>
#include <utility>
#include <vector>

namespace elspread::cli {

struct BuiltModel {
    std::string basis;
    std::vector<double> points;
    double highest = 0.0;
    int basis_columns = 0;
    ReducedModel model;
    std::string provenance;
};

void print(const std::string& name, double value);
void print(const std::string& name, const std::string& value);
double seconds_since(std::chrono::steady_clock::time_point start);
std::string read_text(const std::string& path);

std::vector<double> expansion_points(const Line& line, const Options& options, const std::string& prefix);
bool has_bounds(const Line& line);
std::vector<std::pair<std::string, Parameters>> bound_corners(const Line& line);

BuiltModel build_model(const Line& line, const AffineSystem& system, const Options& options, const std::string& basis,
                       int order, const std::string& prefix);
void check_model(const Line& line, const AffineSystem& system, const BuiltModel& built, const std::string& prefix);
BuiltModel reduce_and_check(const Line& line, const AffineSystem& system, const Options& options, int order);
int model_order(const Options& options);
std::vector<int> model_orders(const Options& options);
std::string model_label(const Options& options, int order);

Samples checked_samples(const Line& line, const Options& options);

// Draws from a running stream and prints the figures under the prefix.
Samples checked_samples(const Line& line, int count, Gaussian& gaussian, const std::string& prefix);

// The pad commands take `--name value` pairs from argument first on; an option not allowed, or one
// required and not given, fails.
using Named = std::map<std::string, std::string>;
Named named_arguments(int argc, char** argv, int first, const std::vector<std::string>& allowed,
                      const std::vector<std::string>& required);
int whole(const std::string& option, const std::string& text, int least);

// A settings file of `name = value` lines, as the pad commands write it.
Named read_named_settings(const std::string& path);
const std::string& setting(const Named& settings, const std::string& path, const std::string& name);
double setting_number(const Named& settings, const std::string& path, const std::string& name);

double positive(const std::string& option, const std::string& text);

// A line's full ladder and SPMOR model of the order given, whose points run a decade apart from 1/tau at the
// driver and load given up to the default band top of the edge, checked as `reduce` checks it and printed
// under the prefix, written into the folder as STEMfull.sp and STEMspmor.sp, and named for a deck in a
// worker folder below it.
std::pair<TransientNet, TransientNet> write_path_models(const Line& line, int order, double edge, double driver_ohm,
                                                        double load_farad, const std::string& folder,
                                                        const std::string& stem, const std::string& prefix);

// The keys of the pending list, the first word of each row. A list that cannot be read fails.
std::set<std::string> pending_keys(const std::string& path);

// A pad as the path commands take it from --ports, --netlist (by default build/pads/CELL.spice), --kit,
// --models and --section.
struct Pad {
    std::string cell;
    PadPorts ports;
    std::string netlist;
    std::vector<std::string> order;
    PadCorner corner;
};

Pad read_pad(Named& named);

// Writes FOLDER/workerN/deck.sp for each worker, with the models' .spiceinit beside it.
void write_workers(const std::string& folder, int workers, const std::string& models,
                   const std::function<std::string(int)>& deck);

// The kit's initialisation file beside a model library, which each pad run folder takes as its
// .spiceinit, as the kit asks and as signoff's runs read it.
std::string model_spinit(const std::string& models);

}
