#include "cli/options.hpp"

#include "elspread/reduction/line.hpp"
#include "elspread/reduction/numbers.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>

namespace elspread::cli {

namespace {

double number_argument(const std::string& option, const std::string& text)
{
    double value = 0.0;
    if (!parse_spice_number(text, value)) throw InputError(option + " takes a number, not '" + text + "'");
    return value;
}

}

const char* usage =
    "usage: elspread moments LINE... --order R[,R...] [--s0 S[,S...]] [--rs OHM] [--cl FARAD]\n"
    "       elspread passivity LINE... --order R[,R...] [--s0 S[,S...]] [--rs OHM] [--cl FARAD]\n"
    "       elspread reduce LINE --order R [--s0 S[,S...]] [--rs OHM] [--cl FARAD] -o MODEL.sp\n"
    "       elspread netlist LINE -o FULL.sp\n"
    "       elspread response LINE --order R --freq F[,F...] [--s0 S[,S...]] [--rs OHM] [--cl FARAD]\n"
    "       elspread band LINE --order R[,R...] [--from HZ] [--s0 S[,S...]] [--rs OHM] [--cl FARAD]\n"
    "       elspread playback LINE --order R --dir DIR [--template DECK] [--tran-template DECK] [--s0 S[,S...]]\n"
    "       elspread playback-check LINE --order R --dir DIR [--s0 S[,S...]]\n"
    "       elspread sample LINE --count N --seed S --dir DIR\n"
    "       elspread montecarlo LINE --order R[,R...] --count N --seed S --freq F --dir DIR [--rs OHM]\n"
    "       elspread montecarlo-check LINE --count N --seed S --freq F --dir DIR [--rs OHM]\n"
    "       elspread transient LINE [--basis spmor,segments] [--order R] --count N --seed S --rs OHM --cl FARAD --edge SECONDS\n"
    "                 --dir DIR [--parts P] [--alone N] [--s0 S[,S...]] [--floor yes|no] [--band-top FACTOR]\n"
    "       elspread transient-floors DIR...\n"
    "       elspread transient-check DIR... [--ungated LINE.BASIS[,...] --pending FILE]\n"
    "       elspread pad-netlist --kit SPICE --cell NAME -o OUT.spice\n"
    "       elspread pad-extracted --extracted SPICE --kit SPICE --cell NAME --ports FILE --expected FILE --differences FILE\n"
    "                 -o OUT.spice [--shunt OHM --capacitors merged|extracted]\n"
    "       elspread corners LIBERTY... [--bounds]\n"
    "       elspread pad-decks --cell NAME --netlist FILE --ports FILE --kit KITLIB --models LIB --section S --slews LIST\n"
    "                 --loads LIST --workers W --dir DIR [--arcs LIST --input-slews LIST --input-loads LIST] [--pins yes|no]\n"
    "       elspread pad-measures --dir DIR --ports FILE --kit KITLIB --models LIB --section S\n"
    "       elspread pad-liberty --kit KITLIB --cell NAME --measures DIR -o OUT.lib [--pins-from CELL --area UM2]\n"
    "       elspread pad-median --kit KITLIB --ours LIBERTY --cell NAME --arc KIND --when WHEN [--csv FILE]\n"
    "       elspread pad-release --kit KITLIB --cell NAME --measures DIR --pending FILE --timing OUT.lib --signoff OUT.lib\n"
    "                 [--pins-from CELL --area UM2]\n"
    "       elspread pad-view-arcs --liberty LIB --cell NAME\n"
    "       elspread pad-path LINE [--netlist FILE] --ports FILE --kit KITLIB --models LIB --section S --order R --edge SECONDS\n"
    "                 --count N --seed S --workers W --dir DIR [--template DECK]\n"
    "       elspread board-core LINE ROUTE [--netlist FILE] --ports FILE --kit KITLIB --models LIB --section S --core SPICE\n"
    "                 --core-cell NAME --order R --edge SECONDS --rs OHM --cl FARAD\n"
    "                 --count N --seed S --workers W --dir DIR [--template DECK]\n"
    "       elspread pad-path-check DIR...\n"
    "       elspread route --name NAME --layer LAYER --width UM --lengths UM,UM,... --sections N,N,... --rules-nom FILE\n"
    "                 --rules-min FILE --rules-max FILE --lef TLEF --models RCMODEL [--near NODE --far NODE] -o LINE\n"
    "       elspread core-path DATA ENABLE --netlist FILE --ports FILE --kit KITLIB --models LIB --section S\n"
    "                 --core-liberty LIB --cells-dir DIR --cells LIST --slew SECONDS --order R --dir DIR [--template DECK]\n"
    "       elspread core-path-check DIR --sta mean=LOG,low=LOG,high=LOG --csv FILE\n"
    "       elspread core-wires DATA ENABLE --kit KITLIB --pad-liberty LIB --sta mean=LOG,low=LOG,high=LOG --cells LIST\n"
    "                 --dir DIR [--template DECK]\n"
    "       elspread core-wires-check DIR --sta mean=LOG,low=LOG,high=LOG --csv FILE\n"
    "       elspread core-spef DATA ENABLE --kit KITLIB --core-liberty LIB --pad-liberty LIB --cells LIST\n"
    "                 --corner mean|low|high -o OUT.spef\n"
    "       elspread core-spef-readback DATA ENABLE --kit KITLIB --core-liberty LIB --pad-liberty LIB --cells LIST\n"
    "                 --logs mean=LOG,low=LOG,high=LOG\n"
    "       elspread core-corner PADLIB CORELIB...\n"
    "       elspread spef --corner mean|low|high --temperature C --net NAME LINE DRIVER_INST:PIN DRIVER_CELL LOAD_INST:PIN\n"
    "                 LOAD_CELL LOAD_PIN_CAP [--net ...] -o OUT.spef\n"
    "       elspread spef-readback --log STA.LOG --corner mean|low|high --temperature C --net ... [--net ...]\n"
    "   the segment basis: --basis segments --edge SECONDS [--band-top FACTOR] in place of --order, with reduce,\n"
    "   passivity, playback, playback-check, montecarlo and transient\n"
    "   --band-top FACTOR: the band top, FACTOR times the edge's band (2 by default), up to which the segment\n"
    "   basis and transient's decade points span\n";

std::vector<std::string> split_list(const std::string& text)
{
    std::vector<std::string> items;
    std::stringstream stream(text);
    std::string item;
    while (std::getline(stream, item, ',')) items.push_back(item);
    return items;
}

Options parse_arguments(int argc, char** argv)
{
    if (argc < 2) throw InputError(usage);
    Options options;
    options.command = argv[1];
    for (int k = 2; k < argc; ++k) {
        std::string word = argv[k];
        auto value = [&]() -> std::string {
            if (k + 1 >= argc) throw InputError(word + " needs a value");
            return argv[++k];
        };
        if (word == "--order") {
            for (const auto& item : split_list(value())) {
                double order = number_argument("--order", item);
                if (order < 1 || order != std::floor(order) || order > 1000)
                    throw InputError("--order takes whole numbers from 1 to 1000, not '" + item + "'");
                options.orders.push_back(static_cast<int>(order));
            }
        } else if (word == "--s0") {
            for (const auto& item : split_list(value())) options.points.push_back(number_argument("--s0", item));
        } else if (word == "--freq") {
            for (const auto& item : split_list(value())) {
                double frequency = number_argument("--freq", item);
                if (!(frequency > 0.0)) throw InputError("--freq takes positive frequencies, not '" + item + "'");
                options.frequencies.push_back(frequency);
            }
        } else if (word == "--from") {
            options.from_hz = number_argument("--from", value());
            if (!(options.from_hz > 0.0)) throw InputError("--from must be positive");
        } else if (word == "--template") {
            options.deck_template = value();
        } else if (word == "--count") {
            double count = number_argument("--count", value());
            if (count < 1 || count != std::floor(count) || count > 1e7)
                throw InputError(std::string("--count takes a whole number from 1, not '") + argv[k] + "'");
            options.count = static_cast<int>(count);
        } else if (word == "--seed") {
            double seed = number_argument("--seed", value());
            if (seed < 0 || seed != std::floor(seed) || seed > 9e15)
                throw InputError(std::string("--seed takes a whole number from 0, not '") + argv[k] + "'");
            options.seed = static_cast<long long>(seed);
        } else if (word == "--edge") {
            options.edge = number_argument("--edge", value());
            if (!(options.edge > 0.0)) throw InputError("--edge must be positive");
        } else if (word == "--band-top") {
            options.band_top = number_argument("--band-top", value());
            if (!(options.band_top > 0.0))
                throw InputError(std::string("--band-top takes a positive factor, not '") + argv[k] + "'");
        } else if (word == "--basis") {
            options.basis = value();
        } else if (word == "--parts" || word == "--alone") {
            double count = number_argument(word, value());
            if (count < (word == "--parts" ? 1 : 0) || count != std::floor(count) || count > 1000)
                throw InputError(word + " takes a whole number, not '" + argv[k] + "'");
            (word == "--parts" ? options.parts : options.alone) = static_cast<int>(count);
        } else if (word == "--ungated") {
            options.ungated = value();
        } else if (word == "--pending") {
            options.pending = value();
        } else if (word == "--kit") {
            options.kit = value();
        } else if (word == "--cell") {
            options.cell = value();
        } else if (word == "--transient-template") {
            options.transient_template = value();
        } else if (word == "--sample-template") {
            options.sample_template = value();
        } else if (word == "--tran-template") {
            options.tran_template = value();
        } else if (word == "--dir" || word == "-o") {
            options.output = value();
        } else if (word == "--rs") {
            options.driver_ohm = number_argument("--rs", value());
            if (options.driver_ohm < 0.0) throw InputError("--rs must not be negative");
        } else if (word == "--cl") {
            options.load_farad = number_argument("--cl", value());
            if (options.load_farad < 0.0) throw InputError("--cl must not be negative");
        } else if (word == "--bounds") {
            options.bounds = true;
        } else if (word == "--floor") {
            std::string choice = value();
            if (choice != "yes" && choice != "no") throw InputError("--floor takes yes or no, not '" + choice + "'");
            options.floor = choice == "yes";
        } else if (word.size() > 1 && word[0] == '-') {
            throw InputError("unknown option '" + word + "'\n" + usage);
        } else {
            options.lines.push_back(word);
        }
    }
    if (options.command == "pad-netlist") {
        if (!options.lines.empty()) throw InputError("pad-netlist takes no line file");
        if (options.kit.empty() || options.cell.empty() || options.output.empty())
            throw InputError("pad-netlist needs --kit SPICE, --cell NAME and -o FILE");
        return options;
    }
    if (options.bounds && options.command != "corners") throw InputError("--bounds belongs to corners");
    if (options.command == "corners") {
        if (options.lines.empty()) throw InputError("corners needs Liberty files\n" + std::string(usage));
        return options;
    }
    if (options.lines.empty()) throw InputError("no line file given\n" + std::string(usage));
    if (options.command == "transient-check" || options.command == "transient-floors") return options;
    bool sampled = options.command == "sample" || options.command == "montecarlo" || options.command == "montecarlo-check" ||
                   options.command == "transient";
    bool single = options.command == "reduce" || options.command == "netlist" || options.command == "response" ||
                  options.command == "band" || options.command == "playback" || options.command == "playback-check" || sampled;
    if (sampled && (options.count < 1 || options.seed < 0)) throw InputError(options.command + " needs --count and --seed");
    if (sampled && options.output.empty()) throw InputError(options.command + " needs --dir DIR");
    if (single && options.lines.size() != 1) throw InputError(options.command + " takes one line file");
    std::vector<std::string> bases = split_list(options.basis);
    for (const std::string& basis : bases)
        if (basis != "spmor" && basis != "segments") throw InputError("--basis takes spmor or segments, not '" + basis + "'");
    if (bases.empty() || (bases.size() > 1 && options.command != "transient") || bases.size() > 2 ||
        (bases.size() == 2 && bases[0] == bases[1]))
        throw InputError("--basis takes one basis, or spmor,segments for transient, not '" + options.basis + "'");
    bool segments = std::find(bases.begin(), bases.end(), "segments") != bases.end();
    bool spmor = std::find(bases.begin(), bases.end(), "spmor") != bases.end();
    if (segments && (options.command == "moments" || options.command == "response" || options.command == "band"))
        throw InputError(options.command + " takes the SPMOR basis only");
    if (segments && options.edge <= 0.0 && options.command != "netlist" && options.command != "sample" &&
        options.command != "montecarlo-check")
        throw InputError("the segment basis needs --edge, whose band its snapshots span");
    if (!spmor && !options.orders.empty()) throw InputError("the segment basis takes no --order");
    if (spmor && options.command == "transient" && options.orders.size() != 1) throw InputError("transient takes one order");
    bool orderless = options.command == "netlist" || options.command == "sample" || options.command == "montecarlo-check" || !spmor;
    if (!orderless && options.orders.empty()) throw InputError("--order is required\n" + std::string(usage));
    bool writes = options.command == "reduce" || options.command == "netlist" || options.command == "playback" ||
                  options.command == "playback-check";
    if (writes && options.command != "netlist" && !segments && options.orders.size() != 1)
        throw InputError(options.command + " takes one order");
    if (writes && options.output.empty()) throw InputError(options.command + " needs -o FILE or --dir DIR");
    if (options.command == "response" && options.frequencies.empty()) throw InputError("response needs --freq");
    return options;
}

}
