#include "elspread/timing/sta_log.hpp"

#include "elspread/reduction/cards.hpp"
#include "elspread/reduction/line.hpp"

#include <cmath>
#include <fstream>
#include <regex>
#include <set>
#include <sstream>

namespace elspread {

namespace {

// The labels OpenSTA gives a type's rising and falling table, as "A ^ -> Z ^": the input's edge and
// the output's transition.
std::pair<std::string, std::string> section_labels(const PadArcType& type)
{
    if (std::string(type.timing_type) == "three_state_enable") return {"v Z1", "v Z0"};
    if (std::string(type.timing_type) == "three_state_disable") return {"^ 0Z", "^ 1Z"};
    return {"^ ^", "v v"};
}

}

StaArc parse_sta_dcalc(const std::string& text, const std::string& name, const PadArcType& type, double input_slew)
{
    static const std::regex section(R"(^\S+ ([\^v]) -> \S+ (\S+)$)");
    static const std::regex transition(R"(^-+ input_net_transition = (\S+)$)");
    static const std::regex value(R"(^(Delay|Slew) = (\S+)$)");
    static const std::regex complaint(R"((warning|error))", std::regex::icase);

    // sections of the other three-state type share the pins and are passed over
    std::set<std::string> others;
    for (const PadArcType& other : pad_arc_types())
        if (std::string(other.timing_type) != type.timing_type && std::string(other.timing_type) != "combinational") {
            others.insert(section_labels(other).first);
            others.insert(section_labels(other).second);
        }
    auto [rise_label, fall_label] = section_labels(type);

    // A bidirectional pin is two vertices in OpenSTA, the port's and the cell driver's, so an arc from
    // PAD is reported once for each; the section at the input slew asked for is the one read.
    StaArc arc;
    double* slots[2][2] = {{&arc.rise_delay, &arc.rise_slew}, {&arc.fall_delay, &arc.fall_slew}};
    int edge = -1;
    bool passing_over = false;
    bool transition_read = false;
    bool seen[2] = {false, false};
    std::istringstream stream(text);
    std::string raw;
    int line_number = 0;
    while (std::getline(stream, raw)) {
        ++line_number;
        std::string where = name + ":" + std::to_string(line_number) + ": ";
        if (std::regex_search(raw, complaint)) throw InputError(where + "OpenSTA complains: " + raw);
        std::smatch match;
        if (std::regex_match(raw, match, section)) {
            std::string label = std::string(match[1]) + " " + std::string(match[2]);
            passing_over = others.count(label) > 0;
            transition_read = false;
            edge = -1;
            if (passing_over) continue;
            if (label != rise_label && label != fall_label)
                throw InputError(where + "the section is no " + type.timing_type + " " + type.timing_sense + " edge: " + raw);
            edge = label == rise_label ? 0 : 1;
            continue;
        }
        if (passing_over) continue;
        if (std::regex_match(raw, match, transition)) {
            if (edge < 0) throw InputError(where + "an input transition comes before any arc: " + raw);
            if (transition_read) continue;
            transition_read = true;
            double read = std::strtod(std::string(match[1]).c_str(), nullptr) * 1e-9;
            if (std::abs(read - input_slew) > 1e-6 * input_slew) {
                passing_over = true;
                continue;
            }
            if (seen[edge]) throw InputError(where + "the section at this input slew is repeated");
            seen[edge] = true;
            continue;
        }
        if (!std::regex_match(raw, match, value)) continue;
        if (edge < 0) throw InputError(where + "a value comes before any arc: " + raw);
        if (!transition_read) throw InputError(where + "a value comes before the section's input transition: " + raw);
        bool is_slew = match[1] == "Slew";
        double* slot = slots[edge][is_slew ? 1 : 0];
        if (*slot != 0.0) throw InputError(where + "a second " + std::string(match[1]) + " in one section");
        char* end = nullptr;
        std::string number = match[2];
        double read = std::strtod(number.c_str(), &end);
        // a disable's slew is the zero of its scalar transition
        bool zero_allowed = is_slew && !type.transitions;
        if (*end != '\0' || !std::isfinite(read) || !(read > 0.0 || (zero_allowed && read == 0.0)))
            throw InputError(where + "not a positive number: " + raw);
        *slot = read * 1e-9;
    }
    for (int k = 0; k < 2; ++k) {
        if (!seen[k])
            throw InputError(name + ":0: no section of the " + std::string(k ? "falling" : "rising") + " arc at an input slew of " +
                             std::to_string(input_slew * 1e9) + " ns");
        for (int m = 0; m < 2; ++m)
            if (*slots[k][m] == 0.0 && (m == 0 || type.transitions))
                throw InputError(name + ":0: no " + std::string(m ? "slew" : "delay") + " of the " +
                                 (k ? "falling" : "rising") + " arc");
    }
    return arc;
}

StaArc read_sta_dcalc(const std::string& path, const PadArcType& type, double input_slew)
{
    return parse_sta_dcalc(read_file_text(path, "OpenSTA log"), path, type, input_slew);
}

}
