#include "elspread/spice/playback.hpp"

#include "elspread/reduction/cards.hpp"
#include "elspread/reduction/mna.hpp"
#include "elspread/reduction/numbers.hpp"
#include "elspread/spice/writer.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <regex>
#include <sstream>
#include <stdexcept>

namespace elspread {

std::vector<Setting> playback_settings(const Line& line)
{
    return {Setting{"mean", Parameters::mean_of(line)},
            Setting{"low", bound_corner(line, [](int) { return -1.0; })},
            Setting{"high", bound_corner(line, [](int) { return 1.0; })},
            Setting{"odd_low", bound_corner(line, [](int i) { return i % 2 == 0 ? -1.0 : 1.0; })}};
}

DeckValues playback_values(const Line& line, double lowest_point, double highest_point)
{
    if (!(lowest_point > 0.0) || !(highest_point >= lowest_point))
        throw std::invalid_argument("the playback needs a positive lowest point at or below its highest");
    DeckValues values;
    values.low_hz = 0.01 * lowest_point / (2.0 * M_PI);
    values.high_hz = highest_point / (2.0 * M_PI);
    double longest = std::max(elmore_constant(line, values.source_ohm, 0.0), flight_time(line));
    values.edge_start = 0.1 * longest;
    values.edge_end = 0.2 * longest;
    values.tran_step = longest / 50.0;
    values.tran_stop = 3.0 * longest;
    return values;
}

Eigen::Matrix2cd shunted(const Eigen::Matrix2cd& z, double shunt_ohm)
{
    if (!(shunt_ohm > 0.0)) throw std::invalid_argument("a shunt must be positive");
    Eigen::Matrix2cd admittance = z.inverse();
    admittance += Eigen::Matrix2cd::Identity() / shunt_ohm;
    return admittance.inverse();
}

namespace {

void replace_marker(std::string& text, const std::string& marker, const std::string& value)
{
    std::string key = "@" + marker + "@";
    size_t at = text.find(key);
    while (at != std::string::npos) {
        text.replace(at, key.size(), value);
        at = text.find(key, at + value.size());
    }
}

std::vector<std::pair<std::string, std::vector<double>*>> named(Parameters& parameters, bool rlc)
{
    std::vector<std::pair<std::string, std::vector<double>*>> lists = {{"r", &parameters.r}, {"c", &parameters.c}};
    if (rlc) lists.push_back({"l", &parameters.l});
    return lists;
}

void fill_parameters(std::string& text, const Line& line)
{
    ParameterText names = parameter_text(line);
    replace_marker(text, "LINE", line.name);
    replace_marker(text, "PARAMETERS", names.parameters);
    replace_marker(text, "INSTANCE", names.instance);
    replace_marker(text, "FULL", full_subcircuit_name(line));
    replace_marker(text, "REDUCED", reduced_subcircuit_name(line));
}

void alter(std::ostringstream& control, const Line& line, Parameters parameters)
{
    for (const auto& list : named(parameters, line.is_rlc()))
        for (size_t i = 0; i < list.second->size(); ++i)
            control << "alterparam p_" << list.first << i + 1 << " = " << exact_number((*list.second)[i]) << "\n";
    control << "reset\n";
}

void require_markers(const std::string& deck_template, std::initializer_list<const char*> markers)
{
    for (const char* marker : markers)
        if (deck_template.find(std::string("@") + marker + "@") == std::string::npos)
            throw std::runtime_error(std::string("deck template lacks the marker @") + marker + "@");
}

}

ParameterText parameter_text(const Line& line) { return parameter_text(line, Parameters::mean_of(line)); }

ParameterText parameter_text(const Line& line, const Parameters& values, const std::string& prefix)
{
    Parameters copy = values;
    std::ostringstream parameters;
    std::ostringstream instance;
    for (const auto& list : named(copy, line.is_rlc())) {
        for (size_t i = 0; i < list.second->size(); ++i) {
            std::string name = list.first + std::to_string(i + 1);
            parameters << ".param " << prefix << name << "=" << exact_number((*list.second)[i]) << "\n";
            instance << (instance.tellp() > 0 ? " " : "") << name << "={" << prefix << name << "}";
        }
    }
    return {parameters.str(), instance.str()};
}

std::string fill_playback_deck(const std::string& deck_template, const Line& line, const std::vector<Setting>& settings,
                               const DeckValues& values)
{
    if (settings.empty() || settings.front().name != "mean") throw std::invalid_argument("the first setting must be the mean");
    require_markers(deck_template, {"PARAMETERS", "INSTANCE", "REDUCED"});
    std::string text = deck_template;
    fill_parameters(text, line);
    std::ostringstream control;
    for (const Setting& setting : settings) {
        alter(control, line, setting.parameters);
        control << "ac dec " << values.points_per_decade << " " << exact_number(values.low_hz) << " "
                << exact_number(values.high_hz) << "\n";
        control << "wrdata ac_" << setting.name
                << ".txt v(fn_near) v(fn_far) v(ff_near) v(ff_far) v(rn_near) v(rn_far) v(rf_near) v(rf_far)\n";
    }
    alter(control, line, settings.front().parameters);

    replace_marker(text, "EDGE_START", exact_number(values.edge_start));
    replace_marker(text, "EDGE_END", exact_number(values.edge_end));
    replace_marker(text, "SOURCE_OHM", exact_number(values.source_ohm));
    replace_marker(text, "SHUNT_OHM", exact_number(values.shunt_ohm));
    replace_marker(text, "SETTINGS", control.str());
    replace_marker(text, "TRAN_STEP", exact_number(values.tran_step));
    replace_marker(text, "TRAN_STOP", exact_number(values.tran_stop));
    if (text.find('@') != std::string::npos) throw std::runtime_error("deck template has an unknown marker");
    return text;
}

std::string fill_sample_deck(const std::string& deck_template, const Line& line, const Parameters& sample, double frequency_hz)
{
    require_markers(deck_template, {"PARAMETERS", "INSTANCE", "FULL", "SETTINGS"});
    std::string text = deck_template;
    fill_parameters(text, line);
    std::ostringstream control;
    alter(control, line, sample);
    control << "ac lin 1 " << exact_number(frequency_hz) << " " << exact_number(frequency_hz) << "\n";
    control << "wrdata check.txt v(far)\n";
    replace_marker(text, "SETTINGS", control.str());
    if (text.find('@') != std::string::npos) throw std::runtime_error("deck template has an unknown marker");
    return text;
}

Table read_table(const std::string& path)
{
    std::ifstream input(path);
    if (!input) throw InputError(path + ":0: cannot open the table");
    Table table;
    std::string raw;
    int line_number = 0;
    size_t width = 0;
    while (std::getline(input, raw)) {
        ++line_number;
        std::istringstream words(raw);
        std::vector<std::string> items;
        std::string word;
        while (words >> word) items.push_back(word);
        if (items.empty()) continue;
        if (table.names.empty()) {
            table.names = items;
            width = items.size();
            continue;
        }
        if (items.size() != width)
            throw InputError(path + ":" + std::to_string(line_number) + ": " + std::to_string(items.size()) +
                             " columns where the header has " + std::to_string(width));
        std::vector<double> row;
        for (const auto& item : items) {
            char* end = nullptr;
            double value = std::strtod(item.c_str(), &end);
            if (end == item.c_str() || *end != '\0' || !std::isfinite(value))
                throw InputError(path + ":" + std::to_string(line_number) + ": not a number: '" + item + "'");
            row.push_back(value);
        }
        table.rows.push_back(row);
    }
    if (table.names.empty()) throw InputError(path + ":" + std::to_string(line_number) + ": empty table");
    if (table.rows.empty()) throw InputError(path + ":" + std::to_string(line_number) + ": table has no rows");
    return table;
}

LogSummary parse_log(const std::string& text, const std::string& name)
{
    static const std::vector<std::regex> passed = {
        std::regex(R"(^Note: No compatibility mode selected!$)"),
        std::regex(R"(^Note: Compatibility modes selected: [a-z ]+$)"),
        std::regex(R"(^Circuit: .*$)"),
        std::regex(R"(^Doing analysis at TEMP = [-+0-9.eE]+ and TNOM = [-+0-9.eE]+$)"),
        std::regex(R"(^Using SPARSE 1\.3 as Direct Linear Solver$)"),
        // the prepared extractions ask for KLU
        std::regex(R"(^Using KLU as Direct Linear Solver$)"),
        std::regex(R"(^No\. of Data Rows : [0-9]+$)"),
        std::regex(R"(^Reset re-loads circuit .*$)"),
        std::regex(R"(^Note: Simulation executed from \.control section $)"),
        std::regex(R"(^Note: Simulation executed from \.control section$)"),
        std::regex(R"(^Initial Transient Solution$)"),
        std::regex(R"(^-+$)"),
        std::regex(R"(^Node\s+Voltage$)"),
        std::regex(R"(^doAnalyses: pause requested$)"),
        std::regex(R"(^tran simulation interrupted$)"),
        // a transient resumed after one stop and halted by the next
        std::regex(R"(^simulation interrupted$)"),
        // the kit's combined models give the metal, local interconnect and high-voltage n-diffusion resistor
        // models a tref that ngspice does not know; the extracted pads place the local interconnect's
        std::regex(R"(^Warning: Model issue on line [0-9]+ :$)"),
        std::regex(R"(^  \.model (sky130_fd_pr__res_generic_(m[0-9]|l1)|rndiff_v5) r tc1= .*$)"),
        std::regex(R"(^unrecognized parameter \(tref\) - ignored$)"),
        // the diode of that resistor, as both model sets give it, has an ikr that ngspice turns off
        std::regex(R"(^Warning: sky130_fd_pr__diode_pw2nd_11v0: IKR too small - model effect disabled!$)"),
        // the kit's initialisation file asks for HSPICE compatibility, which brings these two notes
        std::regex(R"(^option SCALE: Scale is set to 1e-06 for instance and model parameters$)"),
        std::regex(R"(^Warning: m=xx on \.subckt line will override multiplier m hierarchy!$)")};
    static const std::regex dc_message(R"((singular matrix|gmin step|source step|transient op))", std::regex::icase);
    static const std::regex measure(R"(^\s*([A-Za-z_][A-Za-z0-9_()]*)\s*=\s*([-+0-9.eE]+)(\s.*)?$)");
    static const std::regex progress(R"(\s*Reference value :\s*[-+0-9.eE]+|\r)");
    static const std::regex failure(R"((error|fail|no such vector|not found|out of interval))", std::regex::icase);

    // rusage totalcputime prints the wall time since ngspice started, whatever its name says
    static const std::regex elapsed(R"(^Total elapsed time \(seconds\) = ([0-9.]+) ?$)");
    static const std::regex stop_met(R"(^ *[0-9]+ ?: condition met: stop +when .*$)");
    static const std::string stop_reported = "doAnalyses: Too many iterations without convergence";

    LogSummary summary;
    std::istringstream stream(text);
    std::string raw;
    int line_number = 0;
    bool after_stop = false;
    while (std::getline(stream, raw)) {
        ++line_number;
        raw = std::regex_replace(raw, progress, "");
        std::string where = name + ":" + std::to_string(line_number) + ": ";
        if (raw.find_first_not_of(" \t") == std::string::npos) continue;
        // ngspice may report a run halted by its stop condition as a convergence failure; the line is
        // passed over only right after the condition was met, and the bench checks the level reached
        bool stopped = after_stop;
        after_stop = std::regex_match(raw, stop_met);
        if (stopped && raw == stop_reported) continue;
        std::smatch match;
        if (std::regex_match(raw, match, elapsed)) {
            summary.elapsed.push_back(std::stod(match[1]));
            continue;
        }
        if (std::regex_search(raw, dc_message)) {
            ++summary.dc_messages;
            continue;
        }
        if (std::regex_search(raw, failure)) throw std::runtime_error(where + "ngspice reports: " + raw);
        if (std::regex_match(raw, match, measure)) {
            double value = 0.0;
            char* end = nullptr;
            std::string number = match[2];
            value = std::strtod(number.c_str(), &end);
            if (end == number.c_str() || *end != '\0' || !std::isfinite(value))
                throw std::runtime_error(where + "measure is not a number: " + raw);
            summary.measures[match[1]] = value;
            continue;
        }
        bool known = after_stop;
        for (const auto& pattern : passed)
            if (std::regex_match(raw, pattern)) known = true;
        if (!known) throw std::runtime_error(where + "unparsed ngspice line: " + raw);
    }
    return summary;
}

LogSummary read_log(const std::string& path)
{
    return parse_log(read_file_text(path, "log"), path);
}

double log_measure(const LogSummary& log, const std::string& name)
{
    auto found = log.measures.find(name);
    if (found == log.measures.end()) throw std::runtime_error("no measure " + name + " in the ngspice log");
    return found->second;
}

double positive_log_measure(const LogSummary& log, const std::string& name)
{
    double value = log_measure(log, name);
    if (!(value > 0.0)) throw std::runtime_error("measure " + name + " is not positive: " + exact_number(value));
    return value;
}

}
