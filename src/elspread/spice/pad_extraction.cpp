#include "elspread/spice/pad_extraction.hpp"

#include "elspread/reduction/cards.hpp"
#include "elspread/reduction/line.hpp"
#include "elspread/reduction/numbers.hpp"
#include "elspread/spice/writer.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <functional>
#include <map>
#include <numeric>
#include <sstream>
#include <utility>

namespace elspread {

namespace {

const std::string clamp_model = "sky130_fd_pr__esd_nfet_g5v0d10v5";
const std::string clamp_replacement = "sky130_fd_pr__nfet_g5v0d10v5";
const std::set<std::string> driver_models = {"sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5"};
const std::string pad_port = "PAD";
constexpr double size_tolerance = 1e-6;

const std::vector<std::pair<std::string, int ExtractionCounts::*>> count_fields = {
    {"clamps_swapped", &ExtractionCounts::clamps_swapped},
    {"zero_capacitors", &ExtractionCounts::zero_capacitors},
    {"shorted_resistors", &ExtractionCounts::shorted_resistors},
    {"parallel_capacitors", &ExtractionCounts::parallel_capacitors},
    {"floating_nodes", &ExtractionCounts::floating_nodes},
    {"output_drivers", &ExtractionCounts::output_drivers},
};

struct Element {
    Card card;
    std::vector<std::string> terminals;
    std::string model;
    std::map<std::string, std::string> parameters;
};

char kind_of(const Card& card)
{
    return static_cast<char>(std::tolower(static_cast<unsigned char>(card.words.front()[0])));
}

// Magic ends the card of a capacitor on a node it found floating with "$ **FLOATING", an inline comment
// to ngspice, which is cut here; the preparation finds such nodes itself.
Card without_comment(Card card)
{
    auto comment = std::find_if(card.words.begin() + 1, card.words.end(), [](const std::string& word) { return word[0] == '$'; });
    card.words.erase(comment, card.words.end());
    return card;
}

Element read_element(const Card& read, const std::string& file)
{
    Card card = without_comment(read);
    Element element{card, {}, "", {}};
    std::vector<std::string> positional;
    for (size_t i = 1; i < card.words.size(); ++i) {
        const std::string& word = card.words[i];
        auto equals = word.find('=');
        if (equals == std::string::npos) {
            if (!element.parameters.empty())
                fail(file, card.line_number, "'" + word + "' after the parameters of " + card.words.front());
            positional.push_back(word);
            continue;
        }
        if (equals == 0 || equals + 1 == word.size()) fail(file, card.line_number, "garbled parameter '" + word + "'");
        if (!element.parameters.emplace(lower(word.substr(0, equals)), word.substr(equals + 1)).second)
            fail(file, card.line_number, "parameter " + lower(word.substr(0, equals)) + " given twice");
    }
    char kind = kind_of(card);
    if (kind == 'x') {
        if (positional.size() < 3) fail(file, card.line_number, card.words.front() + " needs two terminals and a model");
        element.model = positional.back();
        positional.pop_back();
    } else if (kind == 'r') {
        if (positional.size() != 3) fail(file, card.line_number, card.words.front() + " needs two terminals and a model");
        element.model = positional.back();
        positional.pop_back();
    } else if (kind == 'c' || kind == 'v') {
        if (positional.size() != 3 || !element.parameters.empty())
            fail(file, card.line_number, card.words.front() + " needs two terminals and a value");
        element.model = positional.back();
        positional.pop_back();
    } else {
        fail(file, card.line_number, "'" + card.words.front() + "' is no element that Magic writes (X, R, C or V)");
    }
    element.terminals = positional;
    return element;
}

double parameter_value(const Element& element, const std::string& name, const std::string& file)
{
    auto found = element.parameters.find(name);
    if (found == element.parameters.end())
        fail(file, element.card.line_number, element.card.words.front() + " of " + element.model + " has no " + name);
    double value = 0.0;
    if (!parse_spice_number(found->second, value))
        fail(file, element.card.line_number, name + " '" + found->second + "' is not a number");
    return value;
}

bool near(double value, double target)
{
    return std::abs(value - target) <= size_tolerance * target;
}

double element_value(const Element& element, const std::string& file)
{
    double value = 0.0;
    if (!parse_spice_number(element.model, value))
        fail(file, element.card.line_number, "value '" + element.model + "' of " + element.card.words.front() + " is not a number");
    return value;
}

// nodes joined by DC paths
struct Joined {
    std::map<std::string, std::string> parent;

    std::string root(const std::string& node)
    {
        auto found = parent.find(node);
        if (found == parent.end()) {
            parent[node] = node;
            return node;
        }
        if (found->second == node) return node;
        std::string top = root(found->second);
        parent[node] = top;
        return top;
    }

    void join(const std::string& a, const std::string& b) { parent[root(a)] = root(b); }
};

void write_words(std::ostringstream& out, const std::vector<std::string>& words)
{
    constexpr size_t wrap_column = 100;
    size_t column = 0;
    for (size_t i = 0; i < words.size(); ++i) {
        if (i > 0 && column + 1 + words[i].size() > wrap_column) {
            out << "\n+";
            column = 1;
        }
        if (i > 0) {
            out << " ";
            ++column;
        }
        out << words[i];
        column += words[i].size();
    }
    out << "\n";
}

}

ExtractedNetlist prepare_extracted_netlist(const std::string& text, const std::string& file,
                                           const ExtractionSettings& settings)
{
    std::vector<Card> cards = split_cards(text, file);

    // one flat subcircuit
    std::vector<std::string> ports;
    std::vector<Element> elements;
    bool open = false, closed = false;
    for (const Card& card : cards) {
        std::string keyword = lower(card.words.front());
        if (keyword == ".subckt") {
            if (open || closed) fail(file, card.line_number, "a second subcircuit in a flat extraction");
            if (card.words.size() < 2 || card.words[1] != settings.cell)
                fail(file, card.line_number, "the subcircuit is not " + settings.cell);
            ports.assign(card.words.begin() + 2, card.words.end());
            open = true;
        } else if (keyword == ".ends") {
            if (!open) fail(file, card.line_number, ".ends outside the subcircuit");
            open = false;
            closed = true;
        } else if (keyword == ".end") {
            continue;
        } else {
            if (!open) fail(file, card.line_number, "'" + card.words.front() + "' outside the subcircuit");
            elements.push_back(read_element(card, file));
        }
    }
    if (!closed) throw InputError(file + ":0: no subcircuit " + settings.cell + " with its .ends");

    // ports as the schematic names them
    std::set<std::string> extracted(ports.begin(), ports.end());
    if (extracted.size() != ports.size()) throw InputError(file + ":0: a port is named twice on the .subckt card");
    std::set<std::string> kit(settings.kit_ports.begin(), settings.kit_ports.end());
    for (const std::string& port : kit)
        if (!extracted.count(port))
            throw InputError(file + ":0: the extraction has no port " + port + " of the kit's schematic");
    for (const std::string& port : ports)
        if (!kit.count(port)) throw InputError(file + ":0: port " + port + " is not one of the kit's schematic");
    for (const std::string& supply : settings.supplies)
        if (!kit.count(supply)) throw InputError(file + ":0: supply " + supply + " is no port of " + settings.cell);

    // shorts and empty ports
    std::set<std::string> touched;
    for (const Element& element : elements) {
        char kind = kind_of(element.card);
        if (kind == 'v') {
            const std::string& a = element.terminals[0];
            const std::string& b = element.terminals[1];
            bool supplies = settings.supplies.count(a) && settings.supplies.count(b);
            fail(file, element.card.line_number,
                 "the layout shorts " + std::string(supplies ? "supplies " : "ports ") + a + " and " + b);
        }
        if (kind == 'x' || kind == 'r') touched.insert(element.terminals.begin(), element.terminals.end());
    }
    for (const std::string& port : ports)
        if (!touched.count(port)) throw InputError(file + ":0: port " + port + " reaches no device or resistor");

    // edits
    ExtractedNetlist netlist;
    netlist.ports = ports;
    Joined joined;
    std::vector<std::vector<std::string>> kept;
    std::map<std::pair<std::string, std::string>, double> capacitors;
    std::vector<std::pair<std::string, std::string>> capacitor_order;
    std::vector<std::string> nodes;
    for (Element& element : elements) {
        char kind = kind_of(element.card);
        for (const std::string& terminal : element.terminals) nodes.push_back(terminal);
        if (kind == 'c') {
            double value = element_value(element, file);
            if (!settings.merge_capacitors) {
                kept.push_back(element.card.words);
                ++netlist.capacitors;
                netlist.capacitance += value;
                continue;
            }
            std::string a = element.terminals[0], b = element.terminals[1];
            if (value == 0.0 || a == b) {
                ++netlist.counts.zero_capacitors;
                continue;
            }
            if (b < a) std::swap(a, b);
            auto [place, added] = capacitors.emplace(std::make_pair(a, b), value);
            if (added) {
                capacitor_order.push_back(place->first);
            } else {
                place->second += value;
                ++netlist.counts.parallel_capacitors;
            }
            continue;
        }
        if (kind == 'r') {
            if (element.terminals[0] == element.terminals[1]) {
                ++netlist.counts.shorted_resistors;
                continue;
            }
            joined.join(element.terminals[0], element.terminals[1]);
            kept.push_back(element.card.words);
            ++netlist.resistors;
            continue;
        }

        // a MOS device joins its drain, source and body, anything else all its terminals
        if (element.terminals.size() == 4) {
            joined.join(element.terminals[0], element.terminals[2]);
            joined.join(element.terminals[0], element.terminals[3]);
        } else {
            for (size_t k = 1; k < element.terminals.size(); ++k) joined.join(element.terminals[0], element.terminals[k]);
        }
        std::vector<std::string> words = element.card.words;
        std::string model = lower(element.model);
        if (model == clamp_model && near(parameter_value(element, "w", file), extracted_clamp_width)) {
            *std::find(words.begin(), words.end(), element.model) = clamp_replacement;
            ++netlist.counts.clamps_swapped;
        }
        if (element.terminals.size() == 4 && driver_models.count(model) &&
            (element.terminals[0] == pad_port || element.terminals[2] == pad_port) &&
            near(parameter_value(element, "w", file), output_driver_width) &&
            near(parameter_value(element, "l", file), output_driver_length))
            ++netlist.counts.output_drivers;
        kept.push_back(words);
        ++netlist.devices;
    }

    // nodes with no DC path to a supply
    std::set<std::string> supplied;
    for (const std::string& supply : settings.supplies) supplied.insert(joined.root(supply));
    std::set<std::string> seen;
    for (const std::string& node : nodes) {
        if (!seen.insert(node).second) continue;
        if (!supplied.count(joined.root(node))) netlist.floating.push_back(node);
    }
    netlist.counts.floating_nodes = static_cast<int>(netlist.floating.size());

    std::ostringstream out;
    std::vector<std::string> header = {".subckt", settings.cell};
    header.insert(header.end(), ports.begin(), ports.end());
    write_words(out, header);
    for (const auto& words : kept) write_words(out, words);
    int number = 0;
    for (const auto& key : capacitor_order) {
        double value = capacitors[key];
        out << "C" << number++ << " " << key.first << " " << key.second << " " << exact_number(value) << "\n";
        ++netlist.capacitors;
        netlist.capacitance += value;
    }
    number = 0;
    for (const std::string& node : netlist.floating)
        out << "Rshunt" << number++ << " " << node << " " << settings.shunt_node << " " << exact_number(settings.shunt) << "\n";
    out << ".ends " << settings.cell << "\n";
    netlist.text = out.str();
    return netlist;
}

ExtractionCounts read_extraction_counts(const std::string& path)
{
    ExtractionCounts counts;
    std::set<std::string> given;
    for (const Card& card : split_cards(read_file_text(path, "expected counts"), path)) {
        if (card.words.size() != 3 || card.words[1] != "=") fail(path, card.line_number, "expected name = count");
        auto field = std::find_if(count_fields.begin(), count_fields.end(),
                                  [&](const auto& entry) { return entry.first == card.words[0]; });
        if (field == count_fields.end()) fail(path, card.line_number, "no count named " + card.words[0]);
        if (!given.insert(card.words[0]).second) fail(path, card.line_number, card.words[0] + " given twice");
        const std::string& word = card.words[2];
        if (word.empty() || !std::all_of(word.begin(), word.end(), [](char ch) { return std::isdigit(static_cast<unsigned char>(ch)) != 0; }))
            fail(path, card.line_number, "count '" + word + "' is not a whole number");
        counts.*(field->second) = std::stoi(word);
    }
    for (const auto& [name, field] : count_fields)
        if (!given.count(name)) throw InputError(path + ":0: no count " + name);
    return counts;
}

void check_extraction_counts(const ExtractionCounts& found, const ExtractionCounts& expected, const std::string& file)
{
    for (const auto& [name, field] : count_fields)
        if (found.*field != expected.*field)
            throw InputError(file + ": the preparation found " + name + " = " + std::to_string(found.*field) + " where " +
                             std::to_string(expected.*field) + " is expected");
}

}
