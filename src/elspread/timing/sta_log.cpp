#include "elspread/timing/sta_log.hpp"

#include "elspread/reduction/cards.hpp"
#include "elspread/reduction/line.hpp"

#include <cmath>
#include <fstream>
#include <regex>
#include <sstream>

namespace elspread {

StaArc parse_sta_dcalc(const std::string& text, const std::string& name)
{
    static const std::regex section(R"(^\S+ ([\^v]) -> \S+ ([\^v])$)");
    static const std::regex value(R"(^(Delay|Slew) = (\S+)$)");
    static const std::regex complaint(R"((warning|error))", std::regex::icase);

    StaArc arc;
    double* slots[2][2] = {{&arc.rise_delay, &arc.rise_slew}, {&arc.fall_delay, &arc.fall_slew}};
    int edge = -1;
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
            if (match[1] != match[2]) throw InputError(where + "the arc is not positive unate: " + raw);
            edge = match[1] == "^" ? 0 : 1;
            if (seen[edge]) throw InputError(where + "the section is repeated: " + raw);
            seen[edge] = true;
            continue;
        }
        if (!std::regex_match(raw, match, value)) continue;
        if (edge < 0) throw InputError(where + "a value comes before any arc: " + raw);
        double* slot = slots[edge][match[1] == "Delay" ? 0 : 1];
        if (*slot != 0.0) throw InputError(where + "a second " + std::string(match[1]) + " in one section");
        char* end = nullptr;
        std::string number = match[2];
        double read = std::strtod(number.c_str(), &end);
        if (*end != '\0' || !std::isfinite(read) || !(read > 0.0))
            throw InputError(where + "not a positive number: " + raw);
        *slot = read * 1e-9;
    }
    for (int k = 0; k < 2; ++k)
        for (int m = 0; m < 2; ++m)
            if (*slots[k][m] == 0.0)
                throw InputError(name + ":0: no " + std::string(m ? "slew" : "delay") + " of the " +
                                 (k ? "falling" : "rising") + " arc");
    return arc;
}

StaArc read_sta_dcalc(const std::string& path)
{
    return parse_sta_dcalc(read_file_text(path, "OpenSTA log"), path);
}

}
