#include "elspread/spice/pad_netlist.hpp"

#include "elspread/reduction/cards.hpp"
#include "elspread/reduction/line.hpp"
#include "elspread/reduction/numbers.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

namespace elspread {

namespace {

const std::string clamp_model = "sky130_fd_pr__esd_nfet_g5v0d10v5";
const std::string clamp_replacement = "sky130_fd_pr__nfet_g5v0d10v5";
const std::string metal_resistor = "sky130_fd_pr__res_generic_m";
const std::string resistor_wrapper = "elspread_res_generic_m";
constexpr size_t wrap_column = 100;

struct BodyCard {
    Card card;
    std::string kit_target;
};

struct Definition {
    std::string name;
    Card header;
    std::vector<BodyCard> body;
    Card end;
};

struct Instance {
    size_t target = 0;
    std::map<std::string, size_t> parameters;
};

std::vector<Definition> read_definitions(const std::vector<Card>& cards, const std::string& file)
{
    std::vector<Definition> definitions;
    std::map<std::string, int> first_lines;
    bool open = false;
    for (const Card& card : cards) {
        std::string keyword = lower(card.words.front());
        if (keyword == ".subckt") {
            if (open)
                fail(file, card.line_number, ".subckt inside " + definitions.back().name + ", opened on line " +
                                                 std::to_string(definitions.back().header.line_number));
            if (card.words.size() < 2) fail(file, card.line_number, ".subckt has no name");
            const std::string& name = card.words[1];
            auto first = first_lines.find(lower(name));
            if (first != first_lines.end())
                fail(file, card.line_number, "subcircuit " + name + " is defined again, first on line " + std::to_string(first->second));
            first_lines[lower(name)] = card.line_number;
            definitions.push_back(Definition{name, card, {}, {}});
            open = true;
        } else if (keyword == ".ends") {
            if (!open) fail(file, card.line_number, ".ends outside a subcircuit");
            if (card.words.size() > 1 && lower(card.words[1]) != lower(definitions.back().name))
                fail(file, card.line_number, ".ends " + card.words[1] + " closes " + definitions.back().name);
            definitions.back().end = card;
            open = false;
        } else if (open) {
            definitions.back().body.push_back(BodyCard{card, ""});
        } else {
            fail(file, card.line_number, "'" + card.words.front() + "' outside a subcircuit");
        }
    }
    if (open)
        fail(file, definitions.back().header.line_number, "subcircuit " + definitions.back().name + " has no .ends");
    return definitions;
}

bool is_instance(const Card& card)
{
    return std::tolower(static_cast<unsigned char>(card.words.front()[0])) == 'x';
}

Instance read_instance(const Card& card, const std::string& file)
{
    size_t first_parameter = card.words.size();
    for (size_t i = 1; i < card.words.size(); ++i)
        if (card.words[i].find('=') != std::string::npos) {
            first_parameter = i;
            break;
        }
    if (first_parameter < 2) fail(file, card.line_number, "instance " + card.words.front() + " names no subcircuit");
    Instance instance;
    instance.target = first_parameter - 1;
    for (size_t i = first_parameter; i < card.words.size(); ++i) {
        const std::string& word = card.words[i];
        auto equals = word.find('=');
        if (equals == std::string::npos)
            fail(file, card.line_number, "expected key=value after the subcircuit name, found '" + word + "'");
        if (equals == 0 || equals + 1 == word.size()) fail(file, card.line_number, "garbled parameter '" + word + "'");
        if (!instance.parameters.emplace(lower(word.substr(0, equals)), i).second)
            fail(file, card.line_number, "parameter " + lower(word.substr(0, equals)) + " given twice");
    }
    return instance;
}

bool is_metal_resistor(const std::string& target)
{
    if (target.size() <= metal_resistor.size() || target.compare(0, metal_resistor.size(), metal_resistor) != 0) return false;
    return std::all_of(target.begin() + metal_resistor.size(), target.end(),
                       [](char ch) { return std::isdigit(static_cast<unsigned char>(ch)) != 0; });
}

void edit_instance(BodyCard& body_card, const Instance& instance, const std::string& file, PadNetlist& netlist,
                   std::set<std::string>& layers)
{
    Card& card = body_card.card;
    std::string target = lower(card.words[instance.target]);
    if (target == clamp_model) {
        auto width = instance.parameters.find("w");
        if (width == instance.parameters.end())
            fail(file, card.line_number, card.words.front() + " of " + clamp_model + " has no w");
        const std::string& word = card.words[width->second];
        std::string text = word.substr(word.find('=') + 1);
        double value = 0.0;
        if (!parse_spice_number(text, value)) fail(file, card.line_number, "w '" + text + "' is not a number");
        if (std::abs(value - clamp_width) > clamp_width_tolerance * clamp_width) return;
        body_card.kit_target = card.words[instance.target];
        card.words[instance.target] = clamp_replacement;
        netlist.clamp_lines.push_back(card.line_number);
    } else if (is_metal_resistor(target)) {
        std::set<std::string> keys;
        for (const auto& parameter : instance.parameters) keys.insert(parameter.first);
        if (keys != std::set<std::string>{"l", "w"})
            fail(file, card.line_number, card.words.front() + " of " + card.words[instance.target] + " must give w and l and nothing else");
        std::string layer = target.substr(metal_resistor.size());
        body_card.kit_target = card.words[instance.target];
        card.words[instance.target] = resistor_wrapper + layer;
        layers.insert(layer);
        netlist.resistor_lines.push_back(card.line_number);
    }
}

void write_card(std::ostringstream& text, const Card& card)
{
    size_t column = 0;
    for (size_t i = 0; i < card.words.size(); ++i) {
        if (i > 0 && column + 1 + card.words[i].size() > wrap_column) {
            text << "\n+";
            column = 1;
        }
        if (i > 0) {
            text << " ";
            ++column;
        }
        text << card.words[i];
        column += card.words[i].size();
    }
    text << "\n";
}

void write_card(std::ostringstream& text, const BodyCard& body_card)
{
    if (!body_card.kit_target.empty())
        text << "* " << body_card.kit_target << " in the kit, line " << body_card.card.line_number << "\n";
    write_card(text, body_card.card);
}

void check_count(const std::string& file, const std::string& cell, const std::string& noun, const std::string& edit, int found,
                 int expected, const std::vector<int>& lines)
{
    if (found == expected) return;
    std::string message = file + ": " + cell + " reaches " + std::to_string(found) + " " + noun + (found == 1 ? " " : "s ") +
                          edit + " where " + std::to_string(expected) + (expected == 1 ? " was" : " were") + " expected";
    for (size_t k = 0; k < lines.size(); ++k)
        message += (k > 0 ? ", " : lines.size() == 1 ? ", on line " : ", on lines ") + std::to_string(lines[k]);
    throw InputError(message);
}

}

const std::vector<PadEdits>& expected_pad_edits()
{
    static const std::vector<PadEdits> table = {
        {"sky130_fd_io__top_gpiov2", 1, 0},
        {"sky130_fd_io__top_gpio_ovtv2", 1, 3},
    };
    return table;
}

PadNetlist edit_pad_netlist(const std::string& text, const std::string& file, const std::string& cell)
{
    std::vector<Definition> definitions = read_definitions(split_cards(text, file), file);
    std::map<std::string, size_t> index;
    for (size_t k = 0; k < definitions.size(); ++k) index[lower(definitions[k].name)] = k;
    auto top = index.find(lower(cell));
    if (top == index.end()) throw InputError(file + ": no subcircuit " + cell);

    // reached definitions, each edited once
    PadNetlist netlist;
    std::set<std::string> layers;
    std::vector<bool> reached(definitions.size(), false);
    std::vector<size_t> pending = {top->second};
    reached[top->second] = true;
    while (!pending.empty()) {
        Definition& definition = definitions[pending.back()];
        pending.pop_back();
        for (BodyCard& body_card : definition.body) {
            Card& card = body_card.card;
            if (!is_instance(card)) continue;
            Instance instance = read_instance(card, file);
            auto inner = index.find(lower(card.words[instance.target]));
            if (inner == index.end()) {
                edit_instance(body_card, instance, file, netlist, layers);
            } else if (!reached[inner->second]) {
                reached[inner->second] = true;
                pending.push_back(inner->second);
            }
        }
    }
    std::sort(netlist.clamp_lines.begin(), netlist.clamp_lines.end());
    std::sort(netlist.resistor_lines.begin(), netlist.resistor_lines.end());
    netlist.edits = PadEdits{cell, static_cast<int>(netlist.clamp_lines.size()), static_cast<int>(netlist.resistor_lines.size())};
    netlist.subcircuits = static_cast<int>(std::count(reached.begin(), reached.end(), true));

    std::ostringstream out;
    out << "* " << cell << " and the subcircuits it reaches, prepared by elspread pad-netlist from " << file << "\n";
    out << "* clamps swapped " << netlist.edits.clamps_swapped << ", metal resistors wrapped " << netlist.edits.resistors_wrapped
        << ", subcircuits " << netlist.subcircuits << "\n";

    // the defaults never apply, since every wrapped instance gives w and l
    for (const std::string& layer : layers) {
        out << "\n.subckt " << resistor_wrapper << layer << " a b w=1 l=1\n";
        out << "R1 a b " << metal_resistor << layer << " w={w} l={l}\n";
        out << ".ends " << resistor_wrapper << layer << "\n";
    }
    for (size_t k = 0; k < definitions.size(); ++k) {
        if (!reached[k]) continue;
        out << "\n";
        write_card(out, definitions[k].header);
        for (const BodyCard& body_card : definitions[k].body) write_card(out, body_card);
        write_card(out, definitions[k].end);
    }
    netlist.text = out.str();
    return netlist;
}

PadNetlist prepare_pad_netlist(const std::string& path, const std::string& cell)
{
    const PadEdits* expected = nullptr;
    std::string table;
    for (const PadEdits& entry : expected_pad_edits()) {
        if (entry.cell == lower(cell)) expected = &entry;
        table += (table.empty() ? "" : ", ") + entry.cell;
    }
    if (!expected) throw InputError("no expected edits for cell " + cell + "; the table holds " + table);

    PadNetlist netlist = edit_pad_netlist(read_file_text(path, "file"), path, cell);
    check_count(path, cell, "clamp", "to swap", netlist.edits.clamps_swapped, expected->clamps_swapped, netlist.clamp_lines);
    check_count(path, cell, "metal resistor", "to wrap", netlist.edits.resistors_wrapped, expected->resistors_wrapped,
                netlist.resistor_lines);
    return netlist;
}

}
