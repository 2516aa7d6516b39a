# hullcheck limits reader

# Read one number of decks/limits.toml, or of the file given with -rd limits=
def hullcheck_limit(path, section, key)
  current = nil
  File.readlines(path).each do |line|
    line = line.sub(/#.*/, "").strip
    next if line.empty?
    if line =~ /^\[(\w+)\]$/
      current = $1
    elsif current == section && line =~ /^(\w+)\s*=\s*([0-9.eE+-]+)$/ && $1 == key
      return $2.to_f
    end
  end
  raise "limit #{section}.#{key} missing from #{path}"
end

def hullcheck_limits_file(deck)
  $limits || File.join(File.dirname(File.expand_path(deck)), "limits.toml")
end
