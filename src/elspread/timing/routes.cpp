#include "elspread/timing/routes.hpp"

#include "elspread/reduction/cards.hpp"
#include "elspread/reduction/line.hpp"
#include "elspread/reduction/numbers.hpp"

#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <functional>
#include <map>
#include <optional>
#include <sstream>
#include <utility>

namespace elspread {

namespace {

std::string digits(double value)
{
    char buffer[40];
    std::snprintf(buffer, sizeof buffer, "%.10g", value);
    return buffer;
}

std::string place(const std::string& file, int line_number)
{
    return file + ":" + std::to_string(line_number);
}

// The rule files and the LEF hold plain decimals, so a scale suffix there is garbled rather than read.
bool plain_number(const std::string& text, double& value)
{
    if (text.empty()) return false;
    for (char ch : text)
        if (!(std::isdigit(static_cast<unsigned char>(ch)) || ch == '.' || ch == '-' || ch == '+' || ch == 'e' || ch == 'E'))
            return false;
    char* end = nullptr;
    value = std::strtod(text.c_str(), &end);
    return *end == '\0' && std::isfinite(value);
}

std::vector<std::string> lines_of(const std::string& text)
{
    std::vector<std::string> lines;
    std::istringstream stream(text);
    for (std::string raw; std::getline(stream, raw);) {
        if (!raw.empty() && raw.back() == '\r') raw.pop_back();
        lines.push_back(raw);
    }
    return lines;
}

std::vector<std::string> words_of(const std::string& line)
{
    std::istringstream stream(line);
    std::vector<std::string> words;
    for (std::string word; stream >> word;) words.push_back(word);
    return words;
}

// A quoted string is one token, a ';' is a token of its own and a '#' outside quotes starts a comment.
std::vector<std::string> lef_tokens(const std::string& line)
{
    std::vector<std::string> tokens;
    std::string token;
    bool quoted = false;
    auto close = [&] {
        if (!token.empty()) tokens.push_back(token);
        token.clear();
    };
    for (char ch : line) {
        if (quoted || ch == '"') {
            if (ch == '"') quoted = !quoted;
            token += ch;
        } else if (ch == '#') {
            break;
        } else if (std::isspace(static_cast<unsigned char>(ch))) {
            close();
        } else if (ch == ';') {
            close();
            tokens.push_back(";");
        } else {
            token += ch;
        }
    }
    close();
    return tokens;
}

struct LefBlock {
    std::string name;
    std::string type;
    std::optional<double> width;
    int line_number = 0;
    int width_line = 0;
};

// Every top-level LAYER block in file order. Other blocks (SITE, VIA, VIARULE and the like) are passed
// over up to their END; a top-level line that ends in ';' is a statement of its own.
std::vector<LefBlock> lef_layers(const std::string& path)
{
    std::vector<std::string> lines = lines_of(read_file_text(path, "LEF"));
    std::vector<LefBlock> layers;
    std::map<std::string, int> named;
    std::string awaited;
    int opened = 0;
    bool in_layer = false;
    std::vector<std::string> statement;
    int statement_line = 0;

    for (size_t k = 0; k < lines.size(); ++k) {
        int line_number = static_cast<int>(k) + 1;
        std::vector<std::string> tokens = lef_tokens(lines[k]);
        if (tokens.empty()) continue;

        if (awaited.empty()) {
            if (tokens.front() == "END" || tokens.back() == ";") continue;
            awaited = tokens.size() > 1 ? tokens[1] : tokens[0];
            opened = line_number;
            in_layer = tokens.front() == "LAYER";
            if (!in_layer) continue;
            if (tokens.size() != 2) fail(path, line_number, "expected 'LAYER NAME'");
            if (named.count(tokens[1]))
                fail(path, line_number,
                     "layer '" + tokens[1] + "' given twice, first on line " + std::to_string(named[tokens[1]]));
            named[tokens[1]] = line_number;
            layers.push_back(LefBlock{tokens[1], "", std::nullopt, line_number, 0});
            continue;
        }

        if (tokens.front() == "END") {
            if (tokens.size() == 2 && tokens[1] == awaited) {
                if (in_layer && !statement.empty()) fail(path, statement_line, "statement without its ';'");
                if (in_layer && layers.back().type.empty()) fail(path, opened, "layer '" + awaited + "' has no TYPE");
                awaited.clear();
                in_layer = false;
            } else if (in_layer) {
                fail(path, line_number, "END inside layer '" + awaited + "' of line " + std::to_string(opened));
            }
            continue;
        }
        if (!in_layer) continue;
        if (statement.empty() && tokens.front() == "LAYER")
            fail(path, opened, "layer '" + awaited + "' has no END before the LAYER of line " + std::to_string(line_number));

        for (const std::string& token : tokens) {
            if (token != ";") {
                if (statement.empty()) statement_line = line_number;
                statement.push_back(token);
                continue;
            }
            LefBlock& layer = layers.back();
            if (!statement.empty() && statement.front() == "TYPE") {
                if (statement.size() != 2 || !layer.type.empty())
                    fail(path, statement_line, "layer '" + layer.name + "' needs one TYPE");
                layer.type = statement[1];
            } else if (!statement.empty() && statement.front() == "WIDTH") {
                double width = 0.0;
                if (statement.size() != 2 || !plain_number(statement[1], width) || !(width > 0.0))
                    fail(path, statement_line, "WIDTH of layer '" + layer.name + "' needs one positive number");
                if (layer.width) fail(path, statement_line, "layer '" + layer.name + "' has a second WIDTH");
                layer.width = width;
                layer.width_line = statement_line;
            }
            statement.clear();
        }
    }
    if (!awaited.empty()) fail(path, opened, "'" + awaited + "' has no END");
    return layers;
}

struct RuleTable {
    std::string heading;
    int heading_line = 0;
    double width = 0.0;
    int width_line = 0;
    std::vector<std::vector<double>> rows;
    std::vector<int> row_lines;
};

RuleTable rule_table(const std::vector<std::string>& lines, const std::string& path, const std::string& heading)
{
    RuleTable table;
    table.heading = heading;
    for (size_t k = 0; k < lines.size(); ++k) {
        std::vector<std::string> words = words_of(lines[k]);
        std::string joined;
        for (const std::string& word : words) joined += (joined.empty() ? "" : " ") + word;
        if (joined != heading) continue;
        if (table.heading_line)
            fail(path, static_cast<int>(k) + 1,
                 "table '" + heading + "' given twice, first on line " + std::to_string(table.heading_line));
        table.heading_line = static_cast<int>(k) + 1;
    }
    if (!table.heading_line) fail(path, 0, "no table '" + heading + "'");

    size_t k = table.heading_line;
    table.width_line = static_cast<int>(k) + 1;
    std::vector<std::string> dist = k < lines.size() ? words_of(lines[k]) : std::vector<std::string>();
    double count = 0.0;
    if (dist.size() != 5 || dist[0] != "DIST" || dist[1] != "count" || dist[3] != "width" || !plain_number(dist[2], count) ||
        count < 0.0 || count != std::floor(count) || !plain_number(dist[4], table.width) || !(table.width > 0.0))
        fail(path, table.width_line, "expected 'DIST count K width W' under table '" + heading + "'");

    for (++k;; ++k) {
        if (k == lines.size()) fail(path, table.heading_line, "table '" + heading + "' has no END DIST");
        int line_number = static_cast<int>(k) + 1;
        std::vector<std::string> words = words_of(lines[k]);
        if (words.empty()) continue;
        if (words == std::vector<std::string>{"END", "DIST"}) break;
        if (words.front() == "Metal" || words.front() == "DIST")
            fail(path, table.heading_line, "table '" + heading + "' has no END DIST before line " + std::to_string(line_number));
        if (words.size() != 4)
            fail(path, line_number, "a row of table '" + heading + "' needs 4 numbers, not " + std::to_string(words.size()));
        std::vector<double> row(4);
        for (size_t column = 0; column < 4; ++column)
            if (!plain_number(words[column], row[column]))
                fail(path, line_number, "'" + words[column] + "' in a row of table '" + heading + "' is no number");
        table.rows.push_back(row);
        table.row_lines.push_back(line_number);
    }
    if (table.rows.size() != static_cast<size_t>(count))
        fail(path, static_cast<int>(k) + 1,
             "table '" + heading + "' holds " + std::to_string(table.rows.size()) + " rows where its DIST count is " + dist[2]);
    return table;
}

size_t only_row(const RuleTable& table, const std::string& path, const std::string& what,
                const std::function<bool(const std::vector<double>&)>& wanted)
{
    std::optional<size_t> found;
    for (size_t k = 0; k < table.rows.size(); ++k) {
        if (!wanted(table.rows[k])) continue;
        if (found)
            fail(path, table.row_lines[k], "table '" + table.heading + "' has a second row of " + what + ", the first on line " +
                                               std::to_string(table.row_lines[*found]));
        found = k;
    }
    if (!found) fail(path, table.heading_line, "table '" + table.heading + "' has no row of " + what);
    return *found;
}

std::string resistor_model(const std::string& layer)
{
    if (layer == "li1") return "sky130_fd_pr__res_generic_l1";
    if (layer.size() == 4 && layer.compare(0, 3, "met") == 0 && std::isdigit(static_cast<unsigned char>(layer[3])))
        return "sky130_fd_pr__res_generic_m" + layer.substr(3);
    return "";
}

// The key = value pairs of a card from word first on. Spaces may stand around '=', and a value in braces
// or quotes is read whole, as the kit writes dw = {"-tol_m1/2-m1_dw/2"}.
std::vector<std::pair<std::string, std::string>> assignments(const Card& card, size_t first, const std::string& path)
{
    std::string text;
    for (size_t k = first; k < card.words.size(); ++k) text += card.words[k] + " ";
    std::vector<std::pair<std::string, std::string>> pairs;
    size_t at = 0;
    auto skip = [&] {
        while (at < text.size() && text[at] == ' ') ++at;
    };
    for (skip(); at < text.size(); skip()) {
        size_t start = at;
        while (at < text.size() && (std::isalnum(static_cast<unsigned char>(text[at])) || text[at] == '_')) ++at;
        std::string key = text.substr(start, at - start);
        skip();
        if (key.empty() || at == text.size() || text[at] != '=')
            fail(path, card.line_number, "expected key = value at '" + words_of(text.substr(start)).front() + "'");
        ++at;
        skip();
        start = at;
        if (at < text.size() && (text[at] == '{' || text[at] == '"' || text[at] == '\'')) {
            at = text.find(text[at] == '{' ? '}' : text[at], at + 1);
            if (at == std::string::npos) fail(path, card.line_number, "the value of '" + key + "' is not closed");
            ++at;
        } else {
            while (at < text.size() && text[at] != ' ') ++at;
        }
        if (at == start) fail(path, card.line_number, "'" + key + "' has no value");
        pairs.push_back({lower(key), text.substr(start, at - start)});
    }
    return pairs;
}

}

LefLayer read_lef_routing_layer(const std::string& path, const std::string& layer)
{
    int routing = 0;
    for (const LefBlock& block : lef_layers(path)) {
        if (block.type == "ROUTING") ++routing;
        if (block.name != layer) continue;
        if (block.type != "ROUTING")
            fail(path, block.line_number, "layer '" + layer + "' is of TYPE " + block.type + ", not ROUTING");
        if (!block.width) fail(path, block.line_number, "routing layer '" + layer + "' has no WIDTH");
        return LefLayer{path, layer, routing, *block.width, block.line_number, block.width_line};
    }
    fail(path, 0, "no layer '" + layer + "'");
}

LayerRules read_openrcx_layer(const std::string& path, int metal)
{
    std::vector<std::string> lines = lines_of(read_file_text(path, "openrcx rules"));
    std::string name = "Metal " + std::to_string(metal);
    RuleTable resistance = rule_table(lines, path, name + " RESOVER 0");
    RuleTable capacitance = rule_table(lines, path, name + " OVER 0");
    if (capacitance.width != resistance.width)
        fail(path, capacitance.width_line, "table '" + capacitance.heading + "' has width " + digits(capacitance.width) +
                                               " where table '" + resistance.heading + "' has " + digits(resistance.width));

    LayerRules rules;
    rules.file = path;
    rules.metal = metal;
    rules.width = resistance.width;
    rules.width_line = resistance.width_line;

    // The fourth column is in kohm per um: met1's 0.00123763 is the LEF's 0.125 ohm/sq over 0.14 um less
    // the 0.039 um m1_dw of the model file.
    size_t r_row =
        only_row(resistance, path, "0 0", [](const std::vector<double>& row) { return row[0] == 0.0 && row[1] == 0.0; });
    rules.r_per_um = resistance.rows[r_row][3] * 1e3;
    rules.r_line = resistance.row_lines[r_row];
    if (!(rules.r_per_um > 0.0)) fail(path, rules.r_line, "the resistance of table '" + resistance.heading + "' is not positive");

    size_t c_row = only_row(capacitance, path, "no coupling", [](const std::vector<double>& row) { return row[1] == 0.0; });
    rules.c_per_um = capacitance.rows[c_row][2] * 1e-12;
    rules.c_line = capacitance.row_lines[c_row];
    for (const std::vector<double>& row : capacitance.rows)
        if (row[0] > capacitance.rows[c_row][0])
            fail(path, rules.c_line, "the row of no coupling of table '" + capacitance.heading + "' is not its widest spacing");
    if (!(rules.c_per_um > 0.0))
        fail(path, rules.c_line, "the capacitance of table '" + capacitance.heading + "' is not positive");
    return rules;
}

MetalTemperature read_metal_temperature(const std::string& path, const std::string& layer)
{
    MetalTemperature temperature;
    temperature.file = path;
    temperature.model = resistor_model(layer);
    std::vector<Card> cards = split_cards(read_file_text(path, "model file"), path);
    if (temperature.model.empty()) fail(path, 0, "no resistor model is named for layer '" + layer + "'");

    std::map<std::string, std::vector<std::pair<std::string, int>>> parameters;
    const Card* model = nullptr;
    for (const Card& card : cards) {
        std::string keyword = lower(card.words.front());
        if (keyword == ".param") {
            for (const auto& [name, value] : assignments(card, 1, path)) parameters[name].push_back({value, card.line_number});
        } else if (keyword == ".model" && card.words.size() > 1 && lower(card.words[1]) == temperature.model) {
            if (model)
                fail(path, card.line_number,
                     ".model " + temperature.model + " given twice, first on line " + std::to_string(model->line_number));
            model = &card;
        }
    }
    if (!model) fail(path, 0, "no .model " + temperature.model);
    temperature.model_line = model->line_number;
    if (model->words.size() < 3 || lower(model->words[2]) != "r")
        fail(path, model->line_number, ".model " + temperature.model + " is no resistor model");

    std::map<std::string, std::string> keys;
    for (const auto& [key, value] : assignments(*model, 3, path)) {
        if (keys.count(key)) fail(path, model->line_number, "'" + key + "' given twice on .model " + temperature.model);
        keys[key] = value;
    }

    auto resolved = [&](const std::string& key, std::string& text, int& line_number) {
        if (!keys.count(key)) fail(path, model->line_number, ".model " + temperature.model + " has no " + key);
        text = keys[key];
        line_number = model->line_number;
        std::string value = text;
        if (text.size() > 2 && text.front() == '{' && text.back() == '}') {
            std::string name = lower(text.substr(1, text.size() - 2));
            auto found = parameters.find(name);
            if (found == parameters.end()) fail(path, model->line_number, key + " = " + text + " names no .param");
            if (found->second.size() > 1)
                fail(path, found->second[1].second,
                     ".param " + name + " given twice, first on line " + std::to_string(found->second.front().second));
            value = found->second.front().first;
            line_number = found->second.front().second;
        }
        double number = 0.0;
        if (!parse_spice_number(value, number))
            fail(path, line_number, key + " of .model " + temperature.model + " is no number: '" + value + "'");
        return number;
    };
    std::string tnom_text;
    int tnom_line = 0;
    temperature.tnom = resolved("tnom", tnom_text, tnom_line);
    temperature.tc1 = resolved("tc1r", temperature.tc1_text, temperature.tc1_line);
    temperature.tc2 = resolved("tc2r", temperature.tc2_text, temperature.tc2_line);
    return temperature;
}

RouteRules read_route_rules(const RouteFiles& files, const std::string& layer, double width)
{
    RouteRules rules;
    rules.layer = read_lef_routing_layer(files.lef, layer);
    rules.nominal = read_openrcx_layer(files.rules_nominal, rules.layer.routing_number);
    rules.minimum = read_openrcx_layer(files.rules_minimum, rules.layer.routing_number);
    rules.maximum = read_openrcx_layer(files.rules_maximum, rules.layer.routing_number);
    rules.temperature = read_metal_temperature(files.models, layer);

    std::string metal = "Metal " + std::to_string(rules.layer.routing_number);
    for (const LayerRules* read : {&rules.nominal, &rules.minimum, &rules.maximum}) {
        if (read->width != rules.layer.width)
            fail(read->file, read->width_line, "the " + metal + " tables have width " + digits(read->width) + " um where " +
                                                   place(rules.layer.file, rules.layer.width_line) + " gives " + layer +
                                                   " WIDTH " + digits(rules.layer.width) + " um");
        if (width != read->width)
            fail(read->file, read->width_line, "no rule of " + layer + " at width " + digits(width) + " um: the " + metal +
                                                   " tables hold width " + digits(read->width) + " um only");
    }

    auto check_spread = [&](const std::string& quantity, double LayerRules::*value, int LayerRules::*line, double unit,
                            const std::string& unit_name) {
        const LayerRules& nominal = rules.nominal;
        std::string mean = digits(nominal.*value / unit) + " " + unit_name + " of " + place(nominal.file, nominal.*line);
        for (const LayerRules* bound : {&rules.minimum, &rules.maximum}) {
            bool below = bound == &rules.minimum;
            std::string name =
                std::string(below ? "min " : "max ") + quantity + " " + digits(bound->*value / unit) + " " + unit_name;
            if (below ? bound->*value > nominal.*value : bound->*value < nominal.*value)
                fail(bound->file, bound->*line, name + " lies " + (below ? "above" : "below") + " the nominal " + mean);
            if (bound->*value == nominal.*value)
                fail(bound->file, bound->*line, name + " equals the nominal " + mean + ", and a line's " +
                                                    (below ? "lower" : "upper") + " bound must be positive");
        }
    };
    check_spread("r", &LayerRules::r_per_um, &LayerRules::r_line, 1.0, "ohm/um");
    check_spread("c", &LayerRules::c_per_um, &LayerRules::c_line, 1e-15, "fF/um");
    return rules;
}

std::string write_route_line(const RouteRules& rules, const RouteShape& shape)
{
    if (shape.lengths.empty()) throw InputError("route " + shape.name + " has no lengths");
    if (shape.sections.size() != shape.lengths.size())
        throw InputError("route " + shape.name + " has " + std::to_string(shape.lengths.size()) + " lengths and " +
                         std::to_string(shape.sections.size()) + " section counts");
    for (double length : shape.lengths)
        if (!(length > 0.0) || !std::isfinite(length)) throw InputError("route lengths must be positive, not " + digits(length));
    for (int sections : shape.sections)
        if (sections < 1) throw InputError("route sections must be at least 1, not " + std::to_string(sections));

    const LefLayer& layer = rules.layer;
    const LayerRules& nominal = rules.nominal;
    const MetalTemperature& temperature = rules.temperature;
    std::string metal = "Metal " + std::to_string(nominal.metal);
    std::ostringstream text;

    // provenance
    text << "* route " << shape.name << " on " << layer.name << " at " << digits(layer.width)
         << " um, written by elspread route\n";
    text << "* " << layer.name << " is routing layer " << layer.routing_number << " of " << place(layer.file, layer.line_number)
         << ", its WIDTH " << digits(layer.width) << " um on line " << layer.width_line << ", so " << metal << " of the rules\n";
    text << "* r per um, the fourth column (kohm/um) of the row 0 0 of table " << metal << " RESOVER 0:\n";
    const std::pair<const char*, const LayerRules*> corners[] = {
        {"nominal", &rules.nominal}, {"min", &rules.minimum}, {"max", &rules.maximum}};
    for (const auto& [label, read] : corners)
        text << "*   " << label << " " << digits(read->r_per_um) << " ohm/um, " << place(read->file, read->r_line) << "\n";
    text << "* c to substrate per um, the third column (pF/um) of the row of no coupling, the widest spacing, of table "
         << metal << " OVER 0:\n";
    for (const auto& [label, read] : corners)
        text << "*   " << label << " " << digits(read->c_per_um * 1e15) << " fF/um, " << place(read->file, read->c_line) << "\n";
    text << "* r and c from the nominal values; r_low, c_low from the min and r_high, c_high from the max values\n";
    text << "* tnom, tc1 and tc2 from .model " << temperature.model << " of " << place(temperature.file, temperature.model_line)
         << ", tc1r = " << temperature.tc1_text << " on line " << temperature.tc1_line << " and tc2r = " << temperature.tc2_text
         << " on line " << temperature.tc2_line << "\n";
    text << "* lengths";
    for (size_t k = 0; k < shape.lengths.size(); ++k) text << (k ? ", " : " ") << digits(shape.lengths[k]);
    text << " um in";
    for (size_t k = 0; k < shape.sections.size(); ++k) text << (k ? ", " : " ") << shape.sections[k];
    text << " equal sections\n";

    // segments
    auto percent = [](double bound, double mean) { return digits(100.0 * std::abs(bound - mean) / mean) + "%"; };
    std::string spread = " r_low=" + percent(rules.minimum.r_per_um, nominal.r_per_um) +
                         " r_high=" + percent(rules.maximum.r_per_um, nominal.r_per_um) +
                         " c_low=" + percent(rules.minimum.c_per_um, nominal.c_per_um) +
                         " c_high=" + percent(rules.maximum.c_per_um, nominal.c_per_um);
    std::string heat =
        " tnom=" + digits(temperature.tnom) + " tc1=" + digits(temperature.tc1) + " tc2=" + digits(temperature.tc2);
    text << ".line " << shape.name << " near=" << shape.near_port << " far=" << shape.far_port << "\n";
    for (size_t k = 0; k < shape.lengths.size(); ++k) {
        double share = shape.lengths[k] / shape.sections[k];
        text << ".segment s" << k + 1 << " sections=" << shape.sections[k] << " r=" << digits(nominal.r_per_um * share)
             << " c=" << digits(nominal.c_per_um * share * 1e15) << "f" << spread << heat << "\n";
    }
    text << ".end\n";

    parse_line_text(text.str(), shape.name + ".line");
    return text.str();
}

}
