"""Run cache: scalar results of one transient run, keyed by the hash of everything it depends on."""

import json
import sqlite3
from pathlib import Path


class CacheError(RuntimeError):
    pass


class Cache:
    def __init__(self, path):
        self.path = Path(path)
        try:
            self.path.parent.mkdir(parents=True, exist_ok=True)
            self.connection = sqlite3.connect(self.path)
            self.connection.execute("pragma journal_mode=wal")
            self.connection.execute(
                "create table if not exists runs (key text primary key, circuit text, result text not null)")
            self.connection.commit()
        except (OSError, sqlite3.Error) as error:
            raise CacheError(f"run cache {self.path} cannot be opened as an SQLite file: {error}") from None

    def rows(self, circuit):
        try:
            cursor = self.connection.execute("select key, result from runs where circuit = ?", (circuit,))
            return {key: json.loads(result) for key, result in cursor}
        except (sqlite3.Error, ValueError) as error:
            raise CacheError(f"run cache {self.path} cannot be read: {error}") from None

    def store(self, circuit, rows):
        if not rows:
            return
        try:
            self.connection.executemany(
                "insert or replace into runs (key, circuit, result) values (?, ?, ?)",
                [(key, circuit, json.dumps(result, sort_keys=True)) for key, result in rows.items()])
            self.connection.commit()
        except sqlite3.Error as error:
            raise CacheError(f"run cache {self.path} cannot be written: {error}") from None

    def __len__(self):
        return self.connection.execute("select count(*) from runs").fetchone()[0]

    def close(self):
        self.connection.close()
