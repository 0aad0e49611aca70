// ----------------------------------------------------------------------------
// liberty_reader.cpp  strict reader of Liberty groups, attributes and tables
// ----------------------------------------------------------------------------
#include "views/liberty_reader.hpp"

#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

#include "common/text.hpp"

namespace gorvel {

LibertyError::LibertyError(const std::string &file, int line, const std::string &reason)
    : std::runtime_error(file + ":" + std::to_string(line) + ": " + reason), file(file), line(line), reason(reason) {}

const LibertyAttribute *LibertyGroup::attribute(const std::string &name) const {
  for (const auto &a : attributes)
    if (a.name == name) return &a;
  return nullptr;
}

std::vector<const LibertyGroup *> LibertyGroup::all(const std::string &kind) const {
  std::vector<const LibertyGroup *> found;
  for (const auto &g : groups)
    if (g.kind == kind) found.push_back(&g);
  return found;
}

const LibertyGroup *LibertyGroup::named(const std::string &kind, const std::string &name) const {
  for (const auto &g : groups)
    if (g.kind == kind && g.names.size() == 1 && g.names[0] == name) return &g;
  return nullptr;
}

namespace {

enum class TokenKind { word, quoted, symbol, end };

struct Token {
  TokenKind kind = TokenKind::end;
  std::string text;
  int line = 0;
};

bool isSymbol(char c) { return c == '(' || c == ')' || c == '{' || c == '}' || c == ':' || c == ';' || c == ','; }

class Lexer {
public:
  Lexer(const std::string &text, const std::string &file) : text_(text), file_(file) {}

  Token next() {
    skipSpace();
    Token token;
    token.line = line_;
    if (at_ >= text_.size()) return token;
    char c = text_[at_];
    if (isSymbol(c)) {
      token.kind = TokenKind::symbol;
      token.text = std::string(1, c);
      ++at_;
      return token;
    }
    if (c == '"') {
      auto close = text_.find_first_of("\"\n", at_ + 1);
      if (close == std::string::npos || text_[close] != '"')
        throw LibertyError(file_, line_, "string is not closed on its line");
      token.kind = TokenKind::quoted;
      token.text = text_.substr(at_ + 1, close - at_ - 1);
      at_ = close + 1;
      return token;
    }
    size_t start = at_;
    while (at_ < text_.size()) {
      char d = text_[at_];
      if (std::isspace(static_cast<unsigned char>(d)) || isSymbol(d) || d == '"' || d == '\\') break;
      if (d == '/' && at_ + 1 < text_.size() && text_[at_ + 1] == '*') break;
      ++at_;
    }
    if (at_ == start) throw LibertyError(file_, line_, std::string("cannot read '") + c + "'");
    token.kind = TokenKind::word;
    token.text = text_.substr(start, at_ - start);
    return token;
  }

private:
  // blanks, comments, and a backslash that continues a line
  void skipSpace() {
    while (at_ < text_.size()) {
      char c = text_[at_];
      if (c == '\n') {
        ++line_;
        ++at_;
      } else if (std::isspace(static_cast<unsigned char>(c))) {
        ++at_;
      } else if (c == '/' && at_ + 1 < text_.size() && text_[at_ + 1] == '*') {
        auto close = text_.find("*/", at_ + 2);
        if (close == std::string::npos) throw LibertyError(file_, line_, "comment is not closed");
        for (size_t k = at_; k < close; ++k) line_ += text_[k] == '\n';
        at_ = close + 2;
      } else if (c == '\\') {
        size_t after = at_ + 1;
        while (after < text_.size() && (text_[after] == ' ' || text_[after] == '\t' || text_[after] == '\r')) ++after;
        if (after >= text_.size() || text_[after] != '\n')
          throw LibertyError(file_, line_, "backslash is not at the end of a line");
        at_ = after;
      } else {
        return;
      }
    }
  }

  const std::string &text_;
  const std::string &file_;
  size_t at_ = 0;
  int line_ = 1;
};

class Parser {
public:
  Parser(const std::string &text, const std::string &file) : lexer_(text, file), file_(file) { advance(); }

  LibertyGroup document() {
    Token name = expectWord("a library group");
    if (name.text != "library") fail(name, "expected a library group, found '" + name.text + "'");
    expectSymbol("(");
    LibertyGroup library = groupAfterArguments(name, arguments());
    if (token_.kind != TokenKind::end) fail(token_, "'" + token_.text + "' after the library group");
    return library;
  }

private:
  [[noreturn]] void fail(const Token &at, const std::string &reason) { throw LibertyError(file_, at.line, reason); }

  void advance() { token_ = lexer_.next(); }

  bool isSymbolToken(const char *symbol) const { return token_.kind == TokenKind::symbol && token_.text == symbol; }

  std::string shown() const { return token_.kind == TokenKind::end ? "the end of the file" : "'" + token_.text + "'"; }

  Token expectWord(const std::string &what) {
    if (token_.kind != TokenKind::word) fail(token_, "expected " + what + ", found " + shown());
    Token word = token_;
    advance();
    return word;
  }

  void expectSymbol(const char *symbol) {
    if (!isSymbolToken(symbol)) fail(token_, std::string("expected '") + symbol + "', found " + shown());
    advance();
  }

  // after '(': values up to ')'
  std::vector<std::string> arguments(std::vector<int> *lines = nullptr) {
    std::vector<std::string> values;
    if (isSymbolToken(")")) {
      advance();
      return values;
    }
    while (true) {
      if (token_.kind != TokenKind::word && token_.kind != TokenKind::quoted)
        fail(token_, "expected a value, found " + shown());
      values.push_back(token_.text);
      if (lines) lines->push_back(token_.line);
      advance();
      if (isSymbolToken(")")) break;
      expectSymbol(",");
    }
    advance();
    return values;
  }

  LibertyGroup groupAfterArguments(const Token &name, std::vector<std::string> names) {
    LibertyGroup group;
    group.kind = name.text;
    group.names = std::move(names);
    group.line = name.line;
    expectSymbol("{");
    while (!isSymbolToken("}")) {
      if (token_.kind == TokenKind::end)
        fail(token_, "group " + group.kind + " from line " + std::to_string(group.line) + " is not closed");
      statement(group);
    }
    advance();
    return group;
  }

  void statement(LibertyGroup &parent) {
    Token name = expectWord("an attribute or a group");
    if (isSymbolToken(":")) {
      advance();
      if (token_.kind != TokenKind::word && token_.kind != TokenKind::quoted)
        fail(token_, "expected a value of " + name.text + ", found " + shown());
      parent.attributes.push_back({name.text, {token_.text}, false, name.line, {token_.line}});
      advance();
      expectSymbol(";");
      return;
    }
    if (!isSymbolToken("(")) fail(token_, "expected ':' or '(' after " + name.text + ", found " + shown());
    advance();
    std::vector<int> lines;
    auto values = arguments(&lines);
    if (isSymbolToken("{")) {
      parent.groups.push_back(groupAfterArguments(name, std::move(values)));
      return;
    }
    parent.attributes.push_back({name.text, std::move(values), true, name.line, std::move(lines)});
    expectSymbol(";");
  }

  Lexer lexer_;
  const std::string &file_;
  Token token_;
};

bool readNumber(const std::string &text, double &value) { return wholeNumber(trimmed(text), value); }

}  // namespace

[[noreturn]] void Liberty::fail(int line, const std::string &reason) const { throw LibertyError(file, line, reason); }

const LibertyGroup *Liberty::cell(const std::string &name) const { return library.named("cell", name); }

std::string Liberty::simple(const LibertyGroup &group, const std::string &name) const {
  const LibertyAttribute *found = nullptr;
  for (const auto &a : group.attributes)
    if (a.name == name) {
      if (found) fail(a.line, name + " is given twice in " + group.kind + " from line " + std::to_string(group.line));
      found = &a;
    }
  if (!found) fail(group.line, group.kind + " has no " + name);
  if (found->complex) fail(found->line, name + " is not a simple attribute");
  return found->values[0];
}

LibertyTable Liberty::table(const LibertyGroup &group) const {
  LibertyTable table;
  table.kind = group.kind;
  table.line = group.line;
  if (group.names.size() != 1) fail(group.line, group.kind + " names no template");
  table.templateName = group.names[0];
  const LibertyGroup *shape = library.named("lu_table_template", table.templateName);
  if (!shape) shape = library.named("power_lut_template", table.templateName);
  if (!shape) fail(group.line, "template " + table.templateName + " of " + group.kind + " is not defined");

  // axes from the template
  for (int axis = 1; axis <= 3; ++axis) {
    std::string key = "variable_" + std::to_string(axis);
    if (!shape->attribute(key)) break;
    if (axis == 3) fail(shape->line, "template " + table.templateName + " has a third axis, which is not read here");
    table.variables.push_back(simple(*shape, key));
  }
  if (table.variables.empty()) fail(shape->line, "template " + table.templateName + " has no variable_1");

  // indices, the table's own before the template's
  for (size_t axis = 0; axis < table.variables.size(); ++axis) {
    std::string key = "index_" + std::to_string(axis + 1);
    const LibertyAttribute *index = group.attribute(key);
    if (!index) index = shape->attribute(key);
    if (!index) fail(group.line, group.kind + " has no " + key + ", nor has its template");
    if (!index->complex || index->values.size() != 1) fail(index->line, key + " is not one quoted list");
    std::vector<double> points;
    std::istringstream words(index->values[0]);
    for (std::string word; std::getline(words, word, ',');) {
      double value = 0;
      if (!readNumber(word, value)) fail(index->line, key + " holds '" + trimmed(word) + "', which is not a number");
      if (!points.empty() && value <= points.back()) fail(index->line, key + " does not rise");
      points.push_back(value);
    }
    table.indices.push_back(points);
  }

  // values, a row for each index_1 point
  const LibertyAttribute *values = group.attribute("values");
  if (!values || !values->complex) fail(group.line, group.kind + " has no values");
  bool twoAxes = table.variables.size() == 2;
  size_t rows = table.indices[0].size();
  size_t columns = twoAxes ? table.indices[1].size() : 1;
  std::string grid = " for a " + std::to_string(rows) + " by " + std::to_string(columns) + " grid";
  if (values->values.size() != (twoAxes ? rows : 1))
    fail(values->line, group.kind + " has " + std::to_string(values->values.size()) + " quoted rows" + grid);
  for (const auto &text : values->values) {
    std::vector<double> row;
    std::istringstream words(text);
    for (std::string word; std::getline(words, word, ',');) {
      double value = 0;
      if (!readNumber(word, value)) fail(values->line, "values hold '" + trimmed(word) + "', which is not a number");
      row.push_back(value);
    }
    if (row.size() != (twoAxes ? columns : rows))
      fail(values->line, group.kind + " has a row of " + std::to_string(row.size()) + " values" + grid);
    if (twoAxes)
      table.values.push_back(row);
    else
      for (double value : row) table.values.push_back({value});
  }
  return table;
}

Liberty parseLiberty(const std::string &text, const std::string &file) {
  Liberty liberty;
  liberty.file = file;
  liberty.library = Parser(text, file).document();
  const LibertyGroup &library = liberty.library;
  if (library.names.size() != 1)
    liberty.fail(library.line, "library names " + std::to_string(library.names.size()) + " libraries, not one");

  // time_unit : "1ns"
  std::string time = liberty.simple(library, "time_unit");
  auto unitAt = time.find_first_not_of("0123456789.");
  double count = 0;
  std::string unit = unitAt == std::string::npos ? "" : lower(time.substr(unitAt));
  if (!readNumber(time.substr(0, unitAt == std::string::npos ? time.size() : unitAt), count) || count <= 0 ||
      (unit != "ps" && unit != "ns" && unit != "us"))
    liberty.fail(library.attribute("time_unit")->line, "time_unit '" + time + "' is not a count of ps, ns or us");
  liberty.timeUnitNs = count * (unit == "ps" ? 1e-3 : unit == "ns" ? 1.0 : 1e3);

  // capacitive_load_unit (1, pf)
  const LibertyAttribute *load = library.attribute("capacitive_load_unit");
  if (!load) liberty.fail(library.line, "library has no capacitive_load_unit");
  std::string loadUnit = load->values.size() == 2 ? lower(load->values[1]) : "";
  if (!load->complex || load->values.size() != 2 || !readNumber(load->values[0], count) || count <= 0 ||
      (loadUnit != "ff" && loadUnit != "pf"))
    liberty.fail(load->line, "capacitive_load_unit is not a count of ff or pf");
  liberty.capacitanceUnitPf = count * (loadUnit == "ff" ? 1e-3 : 1.0);
  return liberty;
}

Liberty readLiberty(const std::string &path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw LibertyError(path, 0, "cannot open");
  std::stringstream text;
  text << in.rdbuf();
  return parseLiberty(text.str(), path);
}

}  // namespace gorvel
