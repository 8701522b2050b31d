#include "cli/commands.hpp"
#include "cli/shared.hpp"

#include "elspread/reduction/numbers.hpp"
#include "elspread/spice/writer.hpp"
#include "elspread/timing/spef.hpp"

#include <algorithm>
#include <string>
#include <utility>
#include <vector>

namespace elspread::cli {

namespace {

constexpr int net_words = 7;

struct NetArgument {
    SpefNet net;
    NetFigures figures;
};

struct SpefArguments {
    Named named;
    std::vector<NetArgument> nets;
};

// Each --net takes the seven words NAME LINE DRIVER_INST:PIN DRIVER_CELL LOAD_INST:PIN LOAD_CELL
// LOAD_PIN_CAP; the other options go to named_arguments as pairs.
SpefArguments spef_arguments(int argc, char** argv, const std::vector<std::string>& allowed,
                             const std::vector<std::string>& required)
{
    std::vector<std::vector<std::string>> groups;
    std::vector<char*> rest = {argv[0], argv[1]};
    for (int k = 2; k < argc; ++k) {
        std::string word = argv[k];
        if (word == "--net") {
            std::vector<std::string> group(argv + k + 1, argv + std::min(argc, k + 1 + net_words));
            bool cut_short = static_cast<int>(group.size()) < net_words;
            for (const std::string& item : group)
                if (item == "--net" || std::find(allowed.begin(), allowed.end(), item) != allowed.end()) cut_short = true;
            if (cut_short)
                throw InputError("--net needs NAME LINE DRIVER_INST:PIN DRIVER_CELL LOAD_INST:PIN LOAD_CELL LOAD_PIN_CAP");
            groups.push_back(group);
            k += net_words;
            continue;
        }
        rest.push_back(argv[k]);
        if (word.rfind("-", 0) == 0 && k + 1 < argc) rest.push_back(argv[++k]);
    }

    SpefArguments arguments;
    arguments.named = named_arguments(static_cast<int>(rest.size()), rest.data(), 2, allowed, required);
    if (groups.empty()) throw InputError(std::string(argv[1]) + " needs at least one --net");
    std::string corner = arguments.named["--corner"];
    double celsius = 0.0;
    if (!parse_spice_number(arguments.named["--temperature"], celsius))
        throw InputError("--temperature takes a number in C, not '" + arguments.named["--temperature"] + "'");

    for (const auto& group : groups) {
        NetArgument argument;
        argument.net.name = group[0];
        argument.net.line = read_line_file(group[1]);
        argument.net.driver = spef_pin(group[2], group[3]);
        argument.net.load = spef_pin(group[4], group[5]);
        argument.net.parameters = wire_corner(argument.net.line, corner, celsius);
        double load_pin = 0.0;
        if (!parse_spice_number(group[6], load_pin) || !(load_pin > 0.0))
            throw InputError("net '" + group[0] + "': LOAD_PIN_CAP takes a positive number in farads, not '" + group[6] + "'");
        argument.figures = net_figures(argument.net.line, argument.net.parameters, load_pin);
        arguments.nets.push_back(argument);
    }
    return arguments;
}

}

int run_spef(int argc, char** argv)
{
    SpefArguments arguments = spef_arguments(argc, argv, {"--corner", "--temperature", "-o"}, {"--corner", "--temperature", "-o"});
    std::vector<SpefNet> nets;
    for (const NetArgument& argument : arguments.nets) nets.push_back(argument.net);
    std::string output = arguments.named["-o"];
    write_file(output, write_spef(nets));

    for (const NetArgument& argument : arguments.nets) {
        std::string prefix = argument.net.name + ".";
        print(prefix + "wire_capacitance_ff", argument.figures.wire_capacitance * 1e15);
        print(prefix + "total_capacitance_ff", argument.figures.total_capacitance * 1e15);
        print(prefix + "elmore_ps", argument.figures.elmore * 1e12);
    }
    print("written", output);
    return 0;
}

int run_spef_readback(int argc, char** argv)
{
    SpefArguments arguments =
        spef_arguments(argc, argv, {"--log", "--corner", "--temperature"}, {"--log", "--corner", "--temperature"});
    std::vector<std::pair<std::string, NetFigures>> engine;
    for (const NetArgument& argument : arguments.nets) engine.push_back({argument.net.name, argument.figures});
    Readback readback = read_readback(arguments.named["--log"], engine);

    print("rel_err_max", readback.worst.value());
    print("worst_at", readback.worst.where());
    for (const ReadbackNet& net : readback.nets) {
        print(net.name + ".total_capacitance_rel_err", net.capacitance_rel_err);
        print(net.name + ".elmore_rel_err", net.elmore_rel_err);
    }
    return 0;
}

}
