#include "elspread/reduction/line.hpp"

#include "elspread/reduction/cards.hpp"
#include "elspread/reduction/numbers.hpp"

#include <cmath>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

namespace elspread {

bool Line::is_rlc() const
{
    return !segments.empty() && segments.front().l > 0.0;
}

int Line::total_sections() const
{
    int total = 0;
    for (const auto& segment : segments) total += segment.sections;
    return total;
}

double Line::total_r() const
{
    double total = 0.0;
    for (const auto& segment : segments) total += segment.sections * segment.r;
    return total;
}

double Line::total_c() const
{
    double total = 0.0;
    for (const auto& segment : segments) total += segment.sections * segment.c;
    return total;
}

double Line::total_l() const
{
    double total = 0.0;
    for (const auto& segment : segments) total += segment.sections * segment.l;
    return total;
}

Parameters Parameters::mean_of(const Line& line)
{
    Parameters parameters;
    for (const auto& segment : line.segments) {
        parameters.r.push_back(segment.r);
        parameters.c.push_back(segment.c);
        parameters.l.push_back(segment.l);
    }
    return parameters;
}

Parameters bound_corner(const Line& line, double (*sense)(int segment))
{
    Parameters parameters = Parameters::mean_of(line);
    for (int i = 0; i < static_cast<int>(line.segments.size()); ++i) {
        const Segment& segment = line.segments[i];
        if (!segment.r_low || !segment.c_low || (line.is_rlc() && !segment.l_low))
            throw InputError(line.file + ":" + std::to_string(segment.line_number) + ": segment '" + segment.name +
                             "' has no bound for the corners");
        double moved = sense(i);
        auto factor = [moved](const std::optional<double>& low, const std::optional<double>& high) {
            return 1.0 + moved * (moved < 0.0 ? *low : *high);
        };
        parameters.r[i] *= factor(segment.r_low, segment.r_high);
        parameters.c[i] *= factor(segment.c_low, segment.c_high);
        if (line.is_rlc()) parameters.l[i] *= factor(segment.l_low, segment.l_high);
    }
    return parameters;
}

namespace {

std::map<std::string, std::string> key_values(const Card& card, size_t first, const std::string& file)
{
    std::map<std::string, std::string> values;
    for (size_t i = first; i < card.words.size(); ++i) {
        const std::string& word = card.words[i];
        auto equals = word.find('=');
        if (equals == std::string::npos) fail(file, card.line_number, "expected key=value, found '" + word + "'");
        std::string key = lower(word.substr(0, equals));
        std::string value = word.substr(equals + 1);
        if (key.empty()) fail(file, card.line_number, "value '" + value + "' has no key");
        if (value.empty()) fail(file, card.line_number, "key '" + key + "' has no value");
        if (values.count(key)) fail(file, card.line_number, "key '" + key + "' given twice");
        values[key] = value;
    }
    return values;
}

double number_of(const std::map<std::string, std::string>& values, const std::string& key, const std::string& file, int line_number)
{
    double value = 0.0;
    if (!parse_spice_number(values.at(key), value))
        fail(file, line_number, "key '" + key + "' has no number: '" + values.at(key) + "'");
    return value;
}

// An upper bound may pass 100%, as it only raises the parameter; a bound that lowers it may not.
double percent_of(const std::map<std::string, std::string>& values, const std::string& key, const std::string& file, int line_number,
                  bool lowers)
{
    double fraction = 0.0;
    if (!parse_percent(values.at(key), fraction))
        fail(file, line_number, "key '" + key + "' needs a percentage such as 15%: '" + values.at(key) + "'");
    if (!(fraction > 0.0)) fail(file, line_number, "bound '" + key + "' must be positive");
    if (lowers && !(fraction < 1.0)) fail(file, line_number, "bound '" + key + "' must be below 100%");
    return fraction;
}

// Reads the bounds of one parameter from `bound`, its own symmetric bound or its lower and upper pair.
void read_spread(const std::map<std::string, std::string>& values, const std::string& parameter, bool held,
                 std::optional<double>& low, std::optional<double>& high, const std::string& file, int line_number)
{
    const std::string symmetric = parameter + "_bound";
    const std::string lower = parameter + "_low";
    const std::string upper = parameter + "_high";
    for (const std::string& key : {symmetric, lower, upper})
        if (values.count(key) && !held) fail(file, line_number, key + " on a segment without inductance");

    bool unequal = values.count(lower) || values.count(upper);
    if (unequal) {
        if (values.count("bound") || values.count(symmetric))
            fail(file, line_number, (values.count(symmetric) ? symmetric : std::string("bound")) + " and " + lower + "/" + upper +
                                        " on one parameter");
        if (!values.count(upper)) fail(file, line_number, lower + " without " + upper);
        if (!values.count(lower)) fail(file, line_number, upper + " without " + lower);
        low = percent_of(values, lower, file, line_number, true);
        high = percent_of(values, upper, file, line_number, false);
        return;
    }

    const std::string key = values.count(symmetric) ? symmetric : "bound";
    if (!held || !values.count(key)) return;
    low = percent_of(values, key, file, line_number, true);
    high = low;
}

Segment read_segment(const Card& card, const std::string& file)
{
    if (card.words.size() < 2 || card.words[1].find('=') != std::string::npos)
        fail(file, card.line_number, ".segment needs a name");
    static const std::set<std::string> known = {
        "sections", "r", "c", "l", "r_sigma", "c_sigma", "l_sigma",
        "bound", "r_bound", "c_bound", "l_bound", "r_low", "r_high", "c_low", "c_high", "l_low", "l_high",
        "tnom", "tc1", "tc2"};
    auto values = key_values(card, 2, file);
    for (const auto& entry : values)
        if (!known.count(entry.first)) fail(file, card.line_number, "unknown key '" + entry.first + "' on .segment");
    for (const char* required : {"sections", "r", "c"})
        if (!values.count(required)) fail(file, card.line_number, std::string(".segment lacks '") + required + "'");

    Segment segment;
    segment.name = card.words[1];
    segment.line_number = card.line_number;

    double sections = number_of(values, "sections", file, card.line_number);
    if (sections != std::floor(sections)) fail(file, card.line_number, "sections must be a whole number");
    if (sections <= 0.0) fail(file, card.line_number, "sections must be at least 1");
    if (sections > 1e7) fail(file, card.line_number, "sections above 1e7 are refused");
    segment.sections = static_cast<int>(sections);

    segment.r = number_of(values, "r", file, card.line_number);
    segment.c = number_of(values, "c", file, card.line_number);
    if (!(segment.r > 0.0)) fail(file, card.line_number, "r must be positive");
    if (!(segment.c > 0.0)) fail(file, card.line_number, "c must be positive");
    if (values.count("l")) {
        segment.l = number_of(values, "l", file, card.line_number);
        if (segment.l < 0.0) fail(file, card.line_number, "l must not be negative");
    }

    auto sigma = [&](const char* key, std::optional<double>& target) {
        if (!values.count(key)) return;
        double value = number_of(values, key, file, card.line_number);
        if (value < 0.0) fail(file, card.line_number, std::string(key) + " must not be negative");
        target = value;
    };
    sigma("r_sigma", segment.r_sigma);
    sigma("c_sigma", segment.c_sigma);
    sigma("l_sigma", segment.l_sigma);
    if (segment.l == 0.0 && segment.l_sigma && *segment.l_sigma > 0.0)
        fail(file, card.line_number, "l_sigma on a segment without inductance");

    if (values.count("bound") && (values.count("r_bound") || values.count("c_bound") || values.count("l_bound")))
        fail(file, card.line_number, "bound and a per-parameter bound on one segment");
    read_spread(values, "r", true, segment.r_low, segment.r_high, file, card.line_number);
    read_spread(values, "c", true, segment.c_low, segment.c_high, file, card.line_number);
    read_spread(values, "l", segment.l > 0.0, segment.l_low, segment.l_high, file, card.line_number);

    if (values.count("tnom")) segment.tnom = number_of(values, "tnom", file, card.line_number);
    if (values.count("tc1")) segment.tc1 = number_of(values, "tc1", file, card.line_number);
    if (values.count("tc2")) segment.tc2 = number_of(values, "tc2", file, card.line_number);
    if ((segment.tc1 || segment.tc2) && !segment.tnom)
        fail(file, card.line_number, "tc1 or tc2 without tnom");
    if (segment.tnom && !segment.tc1)
        fail(file, card.line_number, "tnom without tc1");
    return segment;
}

}

Line parse_line_text(const std::string& text, const std::string& file)
{
    auto cards = split_cards(text, file);
    Line line;
    line.file = file;
    bool seen_line = false;
    bool seen_end = false;
    int last_line_number = 0;
    std::set<std::string> segment_names;

    for (const auto& card : cards) {
        last_line_number = card.line_number;
        std::string keyword = lower(card.words.front());
        if (seen_end) fail(file, card.line_number, "card after .end");

        if (keyword == ".line") {
            if (seen_line) fail(file, card.line_number, "second .line card");
            if (card.words.size() < 2 || card.words[1].find('=') != std::string::npos)
                fail(file, card.line_number, ".line needs a name");
            auto values = key_values(card, 2, file);
            for (const auto& entry : values)
                if (entry.first != "near" && entry.first != "far")
                    fail(file, card.line_number, "unknown key '" + entry.first + "' on .line");
            if (!values.count("near")) fail(file, card.line_number, ".line lacks 'near'");
            if (!values.count("far")) fail(file, card.line_number, ".line lacks 'far'");
            if (values["near"] == values["far"]) fail(file, card.line_number, "near and far name one node");
            line.name = card.words[1];
            line.near_port = values["near"];
            line.far_port = values["far"];
            seen_line = true;
        } else if (keyword == ".segment") {
            if (!seen_line) fail(file, card.line_number, ".segment before .line");
            Segment segment = read_segment(card, file);
            if (!segment_names.insert(segment.name).second)
                fail(file, card.line_number, "segment '" + segment.name + "' named twice");
            if (!line.segments.empty() && (line.segments.front().l > 0.0) != (segment.l > 0.0))
                fail(file, card.line_number, "RC and RLC segments mixed in one line");
            line.segments.push_back(segment);
        } else if (keyword == ".end") {
            if (card.words.size() > 1) fail(file, card.line_number, "words after .end");
            seen_end = true;
        } else {
            fail(file, card.line_number, "unknown card '" + card.words.front() + "'");
        }
    }

    if (!seen_line) fail(file, last_line_number, "no .line card");
    if (line.segments.empty()) fail(file, last_line_number, "line has no segments");
    double total_sections = 0.0;
    for (const auto& segment : line.segments) total_sections += segment.sections;
    if (total_sections > 1e7) fail(file, last_line_number, "more than 1e7 sections in all are refused");
    if (!seen_end) fail(file, last_line_number, "no .end card");
    return line;
}

Line read_line_file(const std::string& path)
{
    return parse_line_text(read_file_text(path, "file"), path);
}

Line at_temperature(const Line& line, double celsius)
{
    Line moved = line;
    for (auto& segment : moved.segments) {
        if (!segment.tnom) {
            throw InputError(line.file + ":" + std::to_string(segment.line_number) + ": segment '" + segment.name +
                             "' has no tnom and tc1, so its r is not known at " + format_number(celsius) + " C");
        }
        double delta = celsius - *segment.tnom;
        double factor = 1.0 + *segment.tc1 * delta + segment.tc2.value_or(0.0) * delta * delta;
        if (!(factor > 0.0)) {
            throw InputError(line.file + ":" + std::to_string(segment.line_number) + ": segment '" + segment.name +
                             "' has no positive r at " + format_number(celsius) + " C");
        }
        segment.r *= factor;
        if (segment.r_sigma) *segment.r_sigma *= factor;
    }
    return moved;
}

}
