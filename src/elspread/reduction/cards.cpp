#include "elspread/reduction/cards.hpp"

#include "elspread/reduction/line.hpp"

#include <cctype>
#include <fstream>
#include <sstream>

namespace elspread {

std::vector<Card> split_cards(const std::string& text, const std::string& file)
{
    std::vector<Card> cards;
    std::istringstream stream(text);
    std::string raw;
    int line_number = 0;
    while (std::getline(stream, raw)) {
        ++line_number;
        if (!raw.empty() && raw.back() == '\r') raw.pop_back();
        std::istringstream words_stream(raw);
        std::vector<std::string> words;
        std::string word;
        while (words_stream >> word) words.push_back(word);
        if (words.empty() || words.front()[0] == '*') continue;

        // a leading '+' continues the previous card, as in SPICE
        if (words.front()[0] == '+') {
            if (cards.empty()) fail(file, line_number, "continuation line with no card before it");
            words.front().erase(0, 1);
            if (words.front().empty()) words.erase(words.begin());
            for (auto& continued : words) cards.back().words.push_back(continued);
            continue;
        }
        cards.push_back(Card{line_number, words});
    }
    return cards;
}

std::string lower(std::string text)
{
    for (auto& ch : text) ch = static_cast<char>(std::tolower(static_cast<unsigned char>(ch)));
    return text;
}

[[noreturn]] void fail(const std::string& file, int line_number, const std::string& message)
{
    throw InputError(file + ":" + std::to_string(line_number) + ": " + message);
}

std::string read_file_text(const std::string& path, const std::string& what)
{
    std::ifstream input(path);
    if (!input) throw InputError(path + ":0: cannot open the " + what);
    std::stringstream buffer;
    buffer << input.rdbuf();
    if (input.bad()) throw InputError(path + ":0: cannot read the " + what);
    return buffer.str();
}

}
