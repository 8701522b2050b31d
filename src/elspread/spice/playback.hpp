#pragma once

#include "elspread/reduction/line.hpp"

#include <Eigen/Dense>

#include <map>
#include <string>
#include <vector>

namespace elspread {

struct Setting {
    std::string name;
    Parameters parameters;
};

// The mean and the three spread corners of the playback: every parameter at its low bound, at its high
// bound, and odd segments low with even ones high. A segment without bounds is refused.
std::vector<Setting> playback_settings(const Line& line);

struct DeckValues {
    double low_hz = 0.0;
    double high_hz = 0.0;
    int points_per_decade = 5;
    double source_ohm = 50.0;
    double shunt_ohm = 1e9;
    double edge_start = 0.0;
    double edge_end = 0.0;
    double tran_step = 0.0;
    double tran_stop = 0.0;
};

// AC from 0.01 times the lowest point up to the highest expansion or band point, both in rad/s.
DeckValues playback_values(const Line& line, double lowest_point, double highest_point);

// Z of the line with a resistor of shunt_ohm from each port to ground, as the playback deck measures it.
Eigen::Matrix2cd shunted(const Eigen::Matrix2cd& z, double shunt_ohm);

// The `.param p_NAME=mean` lines of a line's parameters, and the instance's `NAME={p_NAME}` list. A deck
// with two lines gives the second another prefix than p_.
struct ParameterText {
    std::string parameters;
    std::string instance;
};
ParameterText parameter_text(const Line& line);
ParameterText parameter_text(const Line& line, const Parameters& values, const std::string& prefix = "p_");

// Fills the deck template's @NAME@ markers. A template without @PARAMETERS@, @INSTANCE@ and @REDUCED@, or
// with a marker left over, fails.
std::string fill_playback_deck(const std::string& deck_template, const Line& line, const std::vector<Setting>& settings,
                               const DeckValues& values);

// Fills a one-sample deck: @PARAMETERS@ and @INSTANCE@ as for the playback, and @SETTINGS@ with the
// sample's alterparam lines, one AC point at frequency_hz and a wrdata of v(far) into check.txt.
std::string fill_sample_deck(const std::string& deck_template, const Line& line, const Parameters& sample, double frequency_hz);

// A table written by ngspice's wrdata with wr_singlescale and wr_vecnames: a header of names, then rows
// of numbers. Complex vectors take two columns under one name.
struct Table {
    std::vector<std::string> names;
    std::vector<std::vector<double>> rows;
};

// Reads a table strictly: a missing file, a row of another width or a word that is not a number fails
// with the file and line.
Table read_table(const std::string& path);

struct LogSummary {
    int dc_messages = 0;
    std::map<std::string, double> measures;
    std::vector<double> elapsed;
};

// Reads an ngspice log strictly. Known lines are passed over, singular-matrix, gmin and source stepping
// and transient-op messages are counted, `NAME = NUMBER` lines are taken as measures, and the wall times
// since the start that `rusage totalcputime` prints are kept in order. Any other line, an error or a
// failed measure fails with the file and line.
LogSummary read_log(const std::string& path);

// A measure of the log by name; a missing one, or for the second one that is not positive, fails.
double log_measure(const LogSummary& log, const std::string& name);
double positive_log_measure(const LogSummary& log, const std::string& name);
LogSummary parse_log(const std::string& text, const std::string& name);

}
