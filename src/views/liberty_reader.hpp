// ----------------------------------------------------------------------------
// liberty_reader.hpp  strict reader of Liberty groups, attributes and tables
// ----------------------------------------------------------------------------
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace gorvel {

// name : value ;  or  name (value, ...) ;
struct LibertyAttribute {
  std::string name;
  std::vector<std::string> values;
  bool complex = false;
  int line = 0;
  std::vector<int> valueLines;
};

// kind (name, ...) { ... }
struct LibertyGroup {
  std::string kind;
  std::vector<std::string> names;
  std::vector<LibertyAttribute> attributes;
  std::vector<LibertyGroup> groups;
  int line = 0;

  const LibertyAttribute *attribute(const std::string &name) const;
  std::vector<const LibertyGroup *> all(const std::string &kind) const;
  const LibertyGroup *named(const std::string &kind, const std::string &name) const;
};

// A one-axis table keeps one column: values[i][0].
struct LibertyTable {
  std::string kind;
  std::string templateName;
  int line = 0;
  std::vector<std::string> variables;
  std::vector<std::vector<double>> indices;
  std::vector<std::vector<double>> values;  // [index_1][index_2]
};

class LibertyError : public std::runtime_error {
public:
  LibertyError(const std::string &file, int line, const std::string &reason);
  std::string file;
  int line;
  std::string reason;
};

class Liberty {
public:
  std::string file;
  LibertyGroup library;
  double timeUnitNs = 0;
  double capacitanceUnitPf = 0;

  const LibertyGroup *cell(const std::string &name) const;
  std::string simple(const LibertyGroup &group, const std::string &name) const;
  LibertyTable table(const LibertyGroup &group) const;
  [[noreturn]] void fail(int line, const std::string &reason) const;
};

Liberty readLiberty(const std::string &path);
Liberty parseLiberty(const std::string &text, const std::string &file);

}  // namespace gorvel
