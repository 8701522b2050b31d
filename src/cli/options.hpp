#pragma once

#include "elspread/reduction/arnoldi.hpp"

#include <optional>
#include <string>
#include <vector>

namespace elspread::cli {

struct Options {
    std::string command;
    std::vector<std::string> lines;
    std::vector<int> orders;
    std::vector<double> points;
    std::vector<double> frequencies;
    double driver_ohm = 0.0;
    double load_farad = 0.0;
    std::string output;
    double from_hz = 1e3;
    std::string deck_template = "decks/playback.sp";
    std::string tran_template = "decks/playback_tran.sp";
    std::string sample_template = "decks/monte_carlo_check.sp";
    std::string transient_template = "decks/transient.sp";
    int parts = 1;
    int alone = 0;
    std::string ungated;
    std::string pending;
    double edge = 0.0;
    double band_top = default_band_top;
    std::string basis = "spmor";
    int count = 0;
    long long seed = -1;
    std::string kit;
    std::string cell;
    bool bounds = false;
    bool floor = true;
};

extern const char* usage;

std::vector<std::string> split_list(const std::string& text);
Options parse_arguments(int argc, char** argv);

}
