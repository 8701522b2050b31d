#include "elspread/spice/device_count.hpp"

#include "elspread/reduction/cards.hpp"
#include "elspread/reduction/line.hpp"
#include "elspread/reduction/numbers.hpp"

#include <algorithm>
#include <cctype>
#include <climits>
#include <cmath>
#include <tuple>

namespace elspread {

namespace {

const std::string resistor_prefix = "sky130_fd_pr__res_";
const std::string metal_strap = "sky130_fd_pr__res_generic_m";
const std::string interconnect_strap = "sky130_fd_pr__res_generic_l1";
constexpr int relative_digits = 6;
constexpr int absolute_digits = 9;

struct Definition {
    std::string name;
    int line_number = 0;
    std::vector<std::string> ports;
    std::vector<Card> body;
};

struct Netlist {
    std::string file;
    std::vector<Definition> definitions;
    std::map<std::string, size_t> index;
};

struct Words {
    std::vector<std::string> positional;
    std::map<std::string, std::string> parameters;
};

struct Device {
    std::string model;
    std::vector<std::string> nets;
    std::optional<double> w;
    std::optional<double> l;
    int multiplier = 1;
};

// model, w, l, gate, body, then drain and source in either order
using Finger = std::tuple<std::string, std::optional<double>, std::optional<double>, std::string, std::string, std::string,
                          std::string>;

bool is_strap(const std::string& model)
{
    if (model == interconnect_strap) return true;
    if (model.size() <= metal_strap.size() || model.compare(0, metal_strap.size(), metal_strap) != 0) return false;
    return std::all_of(model.begin() + metal_strap.size(), model.end(),
                       [](char ch) { return std::isdigit(static_cast<unsigned char>(ch)) != 0; });
}

// the words before the first key=value, lower case, then the parameters by lower-case key
Words split_words(const Card& card, size_t first, const std::string& file)
{
    Words words;
    size_t i = first;
    for (; i < card.words.size() && card.words[i].find('=') == std::string::npos; ++i) words.positional.push_back(lower(card.words[i]));
    for (; i < card.words.size(); ++i) {
        const std::string& word = card.words[i];
        auto equals = word.find('=');
        if (equals == std::string::npos) fail(file, card.line_number, "expected key=value among the parameters, found '" + word + "'");
        if (equals == 0 || equals + 1 == word.size()) fail(file, card.line_number, "garbled parameter '" + word + "'");
        if (!words.parameters.emplace(lower(word.substr(0, equals)), word.substr(equals + 1)).second)
            fail(file, card.line_number, "parameter " + lower(word.substr(0, equals)) + " given twice");
    }
    return words;
}

Netlist read_netlist(const std::string& text, const std::string& file)
{
    Netlist netlist{file, {}, {}};
    bool open = false;
    for (const Card& card : split_cards(text, file)) {
        std::string keyword = lower(card.words.front());
        if (keyword == ".subckt") {
            if (open)
                fail(file, card.line_number, ".subckt inside " + netlist.definitions.back().name + ", opened on line " +
                                                 std::to_string(netlist.definitions.back().line_number));
            if (card.words.size() < 2) fail(file, card.line_number, ".subckt has no name");
            std::string name = lower(card.words[1]);
            auto first = netlist.index.find(name);
            if (first != netlist.index.end())
                fail(file, card.line_number, "subcircuit " + card.words[1] + " is defined again, first on line " +
                                                 std::to_string(netlist.definitions[first->second].line_number));
            netlist.index[name] = netlist.definitions.size();
            netlist.definitions.push_back(Definition{name, card.line_number, split_words(card, 2, file).positional, {}});
            open = true;
        } else if (keyword == ".ends") {
            if (!open) fail(file, card.line_number, ".ends outside a subcircuit");
            if (card.words.size() > 1 && lower(card.words[1]) != netlist.definitions.back().name)
                fail(file, card.line_number, ".ends " + card.words[1] + " closes " + netlist.definitions.back().name);
            open = false;
        } else if (open) {
            netlist.definitions.back().body.push_back(card);
        } else {
            fail(file, card.line_number, "'" + card.words.front() + "' outside a subcircuit");
        }
    }
    if (open)
        fail(file, netlist.definitions.back().line_number, "subcircuit " + netlist.definitions.back().name + " has no .ends");
    return netlist;
}

// The step is a power of ten applied by an exact scale, so that 5.4 written any way stays the double 5.4.
double rounded(double value)
{
    int exponent = -absolute_digits;
    if (value != 0.0) exponent = std::max(exponent, static_cast<int>(std::floor(std::log10(std::abs(value)))) - relative_digits);
    double scale = std::pow(10.0, std::abs(exponent));
    return exponent < 0 ? std::round(value * scale) / scale : std::round(value / scale) * scale;
}

std::optional<double> read_size(const Words& words, const std::string& key, const Card& card, const std::string& file)
{
    auto found = words.parameters.find(key);
    if (found == words.parameters.end()) return std::nullopt;
    double value = 0.0;
    if (!parse_spice_number(found->second, value))
        fail(file, card.line_number, key + " '" + found->second + "' of " + card.words.front() + " is not a number");
    return rounded(value);
}

bool parse_whole(const std::string& text, int& value)
{
    auto digit = [](char ch) { return std::isdigit(static_cast<unsigned char>(ch)) != 0; };
    if (text.empty() || text.size() > 9 || !std::all_of(text.begin(), text.end(), digit)) return false;
    value = std::stoi(text);
    return true;
}

// The kit's schematic gives many devices both m and mult, but its models use mult only to scale mismatch
// and signoff's match takes m alone, so mult is checked and does not multiply.
int read_multiplier(const Words& words, const Card& card, const std::string& file)
{
    int multiplier = 1;
    for (const std::string key : {"m", "mult"}) {
        auto found = words.parameters.find(key);
        if (found == words.parameters.end()) continue;
        double value = 0.0;
        if (!parse_spice_number(found->second, value) || value < 1.0 || value > INT_MAX || value != std::floor(value))
            fail(file, card.line_number, key + " '" + found->second + "' of " + card.words.front() + " is not a positive whole number");
        if (key == "m") multiplier = static_cast<int>(value);
    }
    return multiplier;
}

struct Flattening {
    const Netlist& netlist;
    std::vector<bool> open;
    std::vector<Device> devices;
    int dropped_straps = 0;
};

void add_device(Flattening& flattening, const Card& card, const Words& words, std::string model, std::vector<std::string> nets,
                int multiplier)
{
    const std::string& file = flattening.netlist.file;
    bool resistor = std::tolower(static_cast<unsigned char>(card.words.front()[0])) == 'r' ||
                    model.compare(0, resistor_prefix.size(), resistor_prefix) == 0;
    Device device{std::move(model), std::move(nets), read_size(words, "w", card, file), read_size(words, "l", card, file),
                  multiplier * read_multiplier(words, card, file)};
    if (resistor && device.nets.size() == 2 && device.nets[0] == device.nets[1])
        ++flattening.dropped_straps;
    else
        flattening.devices.push_back(std::move(device));
}

void expand(Flattening& flattening, size_t which, const std::map<std::string, std::string>& ports, const std::string& path,
            int multiplier)
{
    const Netlist& netlist = flattening.netlist;
    const std::string& file = netlist.file;
    const Definition& definition = netlist.definitions[which];
    auto net = [&](const std::string& name) {
        auto port = ports.find(name);
        return port != ports.end() ? port->second : path + name;
    };
    flattening.open[which] = true;
    for (const Card& card : definition.body) {
        const std::string& name = card.words.front();
        char kind = static_cast<char>(std::tolower(static_cast<unsigned char>(name[0])));
        if (kind == 'c') continue;
        Words words = split_words(card, 1, file);
        std::vector<std::string>& positional = words.positional;
        if (kind == 'x') {
            if (positional.empty()) fail(file, card.line_number, "instance " + name + " names no subcircuit or model");
            std::string target = positional.back();
            positional.pop_back();
            std::vector<std::string> nets;
            for (const std::string& word : positional) nets.push_back(net(word));
            auto inner = netlist.index.find(target);
            if (inner == netlist.index.end()) {
                if (nets.empty()) fail(file, card.line_number, "device " + name + " of " + target + " has no terminals");
                add_device(flattening, card, words, target, nets, multiplier);
                continue;
            }
            const Definition& subcircuit = netlist.definitions[inner->second];
            if (nets.size() != subcircuit.ports.size())
                fail(file, card.line_number, target + " has " + std::to_string(subcircuit.ports.size()) + " ports and " + name +
                                                 " gives " + std::to_string(nets.size()));
            if (flattening.open[inner->second]) fail(file, card.line_number, name + " places " + target + " inside itself");
            std::map<std::string, std::string> inner_ports;
            for (size_t k = 0; k < nets.size(); ++k) inner_ports[subcircuit.ports[k]] = nets[k];
            expand(flattening, inner->second, inner_ports, path + lower(name) + "/", multiplier * read_multiplier(words, card, file));
        } else if (kind == 'r') {
            if (positional.size() != 3) fail(file, card.line_number, "resistor " + name + " needs two nets and a model or a value");
            double value = 0.0;
            if (parse_spice_number(positional[2], value)) continue;
            add_device(flattening, card, words, positional[2], {net(positional[0]), net(positional[1])}, multiplier);
        } else if (kind == 'd') {
            if (positional.size() != 3) fail(file, card.line_number, "diode " + name + " needs two nets and a model");
            add_device(flattening, card, words, positional[2], {net(positional[0]), net(positional[1])}, multiplier);
        } else {
            fail(file, card.line_number, "'" + name + "' is not an X, R, C or D card");
        }
    }
    flattening.open[which] = false;
}

DeviceKey key_of(const std::string& model, std::optional<double> w, std::optional<double> l, int multiplier)
{
    if (is_strap(model)) return DeviceKey{model, std::nullopt, std::nullopt, std::nullopt};
    return DeviceKey{model, w, l, multiplier};
}

std::string listed_counts(const ExpectedDifference& entry)
{
    return "schematic " + std::to_string(entry.schematic) + ", layout " + std::to_string(entry.layout);
}

std::string found_counts(const DeviceCount& count)
{
    return "schematic " + std::to_string(count.schematic) + ", layout " + std::to_string(count.layout);
}

}

bool DeviceKey::operator<(const DeviceKey& other) const
{
    return std::tie(model, w, l, m) < std::tie(other.model, other.w, other.l, other.m);
}

bool DeviceKey::operator==(const DeviceKey& other) const
{
    return std::tie(model, w, l, m) == std::tie(other.model, other.w, other.l, other.m);
}

std::string describe(const DeviceKey& key)
{
    std::string text = key.model;
    if (key.w) text += " w=" + format_number(*key.w);
    if (key.l) text += " l=" + format_number(*key.l);
    if (key.m) text += " m=" + std::to_string(*key.m);
    return text;
}

DeviceTally count_devices(const std::string& text, const std::string& file, const std::string& top)
{
    Netlist netlist = read_netlist(text, file);
    auto found = netlist.index.find(lower(top));
    if (found == netlist.index.end()) throw InputError(file + ": no subcircuit " + top);
    Flattening flattening{netlist, std::vector<bool>(netlist.definitions.size(), false), {}, 0};
    expand(flattening, found->second, {}, "", 1);

    // parallel fingers
    DeviceTally tally;
    std::map<Finger, int> fingers;
    for (const Device& device : flattening.devices) {
        if (device.nets.size() != 4) {
            ++tally.counts[key_of(device.model, device.w, device.l, device.multiplier)];
            continue;
        }
        const std::string& drain = device.nets[0];
        const std::string& source = device.nets[2];
        Finger finger{device.model, device.w, device.l, device.nets[1], device.nets[3], std::min(drain, source), std::max(drain, source)};
        fingers[finger] += device.multiplier;
    }
    for (const auto& finger : fingers)
        ++tally.counts[key_of(std::get<0>(finger.first), std::get<1>(finger.first), std::get<2>(finger.first), finger.second)];

    tally.devices = static_cast<int>(flattening.devices.size());
    for (const auto& count : tally.counts) tally.merged += count.second;
    tally.dropped_straps = flattening.dropped_straps;
    return tally;
}

ExpectedDifferences read_expected_differences(const std::string& text, const std::string& file)
{
    ExpectedDifferences expected{file, {}};
    std::map<DeviceKey, int> first_lines;
    for (const Card& card : split_cards(text, file)) {
        const std::vector<std::string>& words = card.words;
        if (words.size() < 7) fail(file, card.line_number, "expected model w l m schematic_count layout_count reason");
        ExpectedDifference entry;
        entry.line_number = card.line_number;
        entry.key.model = lower(words[0]);
        if (is_strap(entry.key.model)) {
            if (words[1] != "-" || words[2] != "-" || words[3] != "-")
                fail(file, card.line_number, entry.key.model + " is counted without its size, so w l m are - - -");
        } else {
            for (size_t k = 1; k <= 2; ++k) {
                if (words[k] == "-") continue;
                double value = 0.0;
                if (!parse_spice_number(words[k], value)) fail(file, card.line_number, "'" + words[k] + "' is not a number");
                (k == 1 ? entry.key.w : entry.key.l) = rounded(value);
            }
            int m = 0;
            if (!parse_whole(words[3], m) || m < 1) fail(file, card.line_number, "m '" + words[3] + "' is not a positive whole number");
            entry.key.m = m;
        }
        if (!parse_whole(words[4], entry.schematic))
            fail(file, card.line_number, "schematic count '" + words[4] + "' is not a whole number");
        if (!parse_whole(words[5], entry.layout)) fail(file, card.line_number, "layout count '" + words[5] + "' is not a whole number");
        if (entry.schematic == entry.layout) fail(file, card.line_number, describe(entry.key) + " is listed with equal counts");
        for (size_t k = 6; k < words.size(); ++k) entry.reason += (k > 6 ? " " : "") + words[k];
        auto first = first_lines.emplace(entry.key, card.line_number);
        if (!first.second)
            fail(file, card.line_number, describe(entry.key) + " is listed again, first on line " + std::to_string(first.first->second));
        expected.entries.push_back(entry);
    }
    return expected;
}

DeviceComparison compare_device_counts(const DeviceTally& schematic, const DeviceTally& layout, const ExpectedDifferences& expected)
{
    std::map<DeviceKey, DeviceCount> table;
    for (const auto& count : schematic.counts) table[count.first] = DeviceCount{count.first, count.second, 0};
    for (const auto& count : layout.counts) {
        auto row = table.emplace(count.first, DeviceCount{count.first, 0, 0}).first;
        row->second.layout = count.second;
    }
    std::map<DeviceKey, const ExpectedDifference*> listed;
    for (const ExpectedDifference& entry : expected.entries) listed[entry.key] = &entry;

    DeviceComparison comparison{{}, {}, schematic, layout};
    for (const auto& row : table) {
        const DeviceCount& count = row.second;
        comparison.counts.push_back(count);
        if (count.schematic == count.layout) continue;
        auto entry = listed.find(row.first);
        if (entry == listed.end())
            throw InputError(describe(row.first) + ": " + found_counts(count) + ", not in the expected differences " + expected.file);
        if (entry->second->schematic != count.schematic || entry->second->layout != count.layout)
            fail(expected.file, entry->second->line_number,
                 describe(row.first) + " is listed with " + listed_counts(*entry->second) + " but counts " + found_counts(count));
        comparison.differences.push_back(*entry->second);
    }

    // stale entries
    for (const ExpectedDifference& entry : expected.entries) {
        auto row = table.find(entry.key);
        DeviceCount count = row == table.end() ? DeviceCount{entry.key, 0, 0} : row->second;
        if (count.schematic == count.layout)
            fail(expected.file, entry.line_number, describe(entry.key) + " is listed with " + listed_counts(entry) + " but counts " +
                                                       found_counts(count) + ", no difference");
    }
    return comparison;
}

}
